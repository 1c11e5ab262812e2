# Parameter sweep

import argparse
import random
import sys
from pathlib import Path

import klayout.db as db

from . import kits, tile
from .block import new_layout
from .cli import write_cell
from .draw import GRID_NM
from .primitives import capacitor, mirror, mos, pair, resistor, ring

LIMITS_FILES = {"sg13g2": "signoff/sg13_tile.limits.toml", "sky130a": "signoff/sky130_tile.limits.toml"}


def length(rng, low, high, ends=0.2):
    """A length on the 5 nm grid between low and high, taking an end of the range with probability ends."""
    pick = rng.random()
    if pick < ends / 2:
        value = low
    elif pick < ends:
        value = high
    else:
        value = low * (high / low) ** rng.random()
    return round(round(value / 0.005) * 0.005, 3)


def limited(rng, kit, name, ends=0.2):
    limit = kit.limits[name]
    return length(rng, limit.low, limit.high, ends)


def common(rng, kit):
    return {"tie_width": limited(rng, kit, "ring_width", 0.4), "bus_width": limited(rng, kit, "bus_width", 0.4)}


def mos_set(rng, kit):
    fingers = rng.choice([1, 2, 3, rng.randint(1, 16), rng.randint(1, kit.limits["mos_fingers"].high)])
    return {"kind": rng.choice(["nmos", "pmos"]), "w": limited(rng, kit, "mos_w"), "l": limited(rng, kit, "mos_l"),
            "fingers": fingers, "gate": rng.choice(["one", "both"]), "columns": rng.choice([1, 2, 3]), **common(rng, kit)}


def pair_set(rng, kit):
    style = rng.choice(list(pair.STYLES))
    step = pair.STYLES[style][1]
    return {"kind": rng.choice(["nmos", "pmos"]), "w": limited(rng, kit, "mos_w"), "l": limited(rng, kit, "mos_l"),
            "fingers": step * rng.randint(1, 32 // step), "style": style, "dummies": rng.randint(0, pair.DUMMIES), **common(rng, kit)}


def mirror_set(rng, kit):
    return {"kind": rng.choice(["nmos", "pmos"]), "w": limited(rng, kit, "mos_w"), "l": limited(rng, kit, "mos_l"),
            "ratio": rng.randint(1, mirror.RATIO), "cascode_w": limited(rng, kit, "mos_w"), "cascode_l": limited(rng, kit, "mos_l"),
            "dummies": rng.randint(0, mirror.DUMMIES), **common(rng, kit)}


def ring_set(rng, kit):
    kind = rng.choice(["substrate", "well"])
    device = {"w": limited(rng, kit, "mos_w", 0.5), "l": limited(rng, kit, "mos_l", 0.5), "fingers": rng.randint(1, 4)}

    # Size the inner box to hold the device with a margin of up to 5 um
    values = mos.check(kit, {"kind": "nmos" if kind == "substrate" else "pmos", **device})
    cell, _ = mos.device(kit, values, new_layout())
    gap = mos.clearance(kit, values["kind"])
    extent = cell.bbox().enlarged(gap, gap)
    inner = [round(size / 1000 + length(rng, 0.005, 5.0, 0.3), 3) for size in (extent.width(), extent.height())]
    return {"kind": kind, "width": limited(rng, kit, "ring_width", 0.5), "inner_width": inner[0], "inner_height": inner[1], "device": device}


def resistor_set(rng, kit):
    width = rng.choice(kit.resistor_widths) if kit.resistor_widths else limited(rng, kit, "resistor_w")
    groups = rng.randint(1, resistor.GROUPS)
    return {"w": width, "l": limited(rng, kit, "resistor_l"), "units": [rng.randint(1, 6) for _ in range(groups)],
            "wiring": rng.choice(["series", "parallel"]), "order": rng.choice(resistor.ORDERS),
            "dummies": rng.randint(0, resistor.DUMMIES), "tie_width": limited(rng, kit, "ring_width", 0.4)}


def capacitor_set(rng, kit):
    groups = rng.randint(1, 3)
    return {"w": limited(rng, kit, "capacitor_w", 0.3), "l": limited(rng, kit, "capacitor_l", 0.3),
            "units": [rng.randint(1, 6) for _ in range(groups)], "dummy_tie": rng.choice(["substrate", "bot"]),
            "tie_width": limited(rng, kit, "ring_width", 0.4)}


def coupling_set(rng, kit):
    values = {"w": limited(rng, kit, "capacitor_w", 0.3), "l": limited(rng, kit, "capacitor_l", 0.3),
              "units": [rng.randint(1, capacitor.UNITS)], "dummies": "none", "side": rng.choice(capacitor.SIDES),
              "tie": rng.choice(["ring", "none"])}

    # Take the side across the landings from the smallest units in half the sets, where the line's limit is tightest
    across = capacitor.landing_side(values)
    if rng.random() < 0.5:
        limit = kit.limits[f"capacitor_{across}"]
        values[across] = length(rng, limit.low, 2 * limit.low, 0.5)
    if values["tie"] == "ring":
        values["tie_width"] = limited(rng, kit, "ring_width", 0.4)

    # Put the line at its limit, one step under it, at the least, between them or at the default
    step = 2 * GRID_NM
    least, widest = capacitor.least_line(kit), capacitor.widest_line(kit, values)
    line = rng.choice([0, least, widest, max(least, widest - step), least + step * rng.randint(0, (widest - least) // step)])
    if line:
        values["line"] = line / 1000
    return values


SETS = {"mos": mos_set, "pair": pair_set, "mirror": mirror_set, "resistor": resistor_set, "capacitor": capacitor_set, "ring": ring_set,
        "coupling": coupling_set}
CHECKS = {"mos": mos.check, "pair": pair.check, "mirror": mirror.check, "resistor": resistor.check, "capacitor": capacitor.check,
          "ring": ring.check, "coupling": capacitor.check}

# Draw the coupling sets with the capacitor generator
DRAWN = {"coupling": "capacitor"}


def accepted(kit, primitive, values):
    """Whether the kit module accepts the parameter set, before anything is drawn."""
    given = {key: value for key, value in values.items() if key != "device"}
    try:
        CHECKS[primitive](kit, given)
        if "device" in values:
            mos.check(kit, {"kind": "nmos", **values["device"]})
    except ValueError:
        return False
    return True


def draw_sets(kit, count, seed, primitives=None):
    """Draw count accepted parameter sets of each primitive; returns the drawn blocks and the sets that raised."""
    rng = random.Random(seed)
    layout = new_layout()
    blocks, refused, names = [], [], set()
    for primitive, make in SETS.items():
        if primitives and primitive not in primitives:
            continue
        drawn = 0
        while drawn < count:
            values = make(rng, kit)
            if not accepted(kit, primitive, values):
                continue
            drawn += 1
            try:
                block = tile.guarded(kit, tile.draw_primitive(kit, DRAWN.get(primitive, primitive), values, layout), layout)
            except ValueError as error:
                refused.append((primitive, values, str(error)))
                print(f"{kit.name} {primitive}: raised {error} for {values}", flush=True)
                continue
            if block.name not in names:
                names.add(block.name)
                blocks.append((primitive, values, block))
    return blocks, refused


def mim_area(kit, block):
    """The drawn area in nm² of the block's dielectric that the kit's total MIM area rule counts."""
    index = block.layout.find_layer(*kit.layers[capacitor.STACKS[kit.name].dielectric])
    return 0 if index is None else db.Region(block.cell.begin_shapes_rec(index)).area()


def configurations(kit, blocks):
    """The blocks split in runs whose MIM together stays inside the kit's total MIM area, in the order drawn."""
    stack = capacitor.STACKS.get(kit.name)
    if stack is None or not stack.total_area:
        return [blocks]
    limit = kit.area(stack.total_area)
    runs, total = [[]], 0
    for entry in blocks:
        area = mim_area(kit, entry[2])
        if runs[-1] and total + area > limit:
            runs.append([])
            total = 0
        runs[-1].append(entry)
        total += area
    return runs


def write_config(kit_name, names, folder, path):
    cells = "".join(f'    "{name}",\n' for name in names)
    path.write_text(f'include = "{LIMITS_FILES[kit_name]}"\nname = "{path.stem}"\n\n[library]\ncells = [\n{cells}]\n'
                    f'layout = "{folder}/gds/{{cell}}.gds"\nschematic = "{folder}/spice/{{cell}}.spice"\nparasitics = "rc"\n')


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hebrix.sweep")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--count", type=int, default=20, help="accepted parameter sets of each primitive")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--primitives", nargs="*", choices=sorted(SETS), help="only these primitives")
    arguments = parser.parse_args(argv)
    kit = kits.load(arguments.kit)
    folder = Path(arguments.out) / kit.name
    blocks, refused = draw_sets(kit, arguments.count, arguments.seed, arguments.primitives)

    # Write each cell and a configuration for signoff run --only drc,lvs
    for primitive, values, block in blocks:
        write_cell(block, folder)
    with open(folder / "sets.txt", "w") as listing:
        for primitive, values, block in blocks:
            listing.write(f"{block.name} {primitive} {values}\n")
        for primitive, values, error in refused:
            listing.write(f"raised {primitive} {values}: {error}\n")

    # Write one configuration per run of cells, since the total MIM area rule counts every cell of a configuration
    configs = []
    for index, run in enumerate(configurations(kit, blocks), 1):
        config = Path(arguments.out) / (f"sweep_{kit.name}.toml" if index == 1 else f"sweep_{kit.name}_{index}.toml")
        write_config(kit.name, [block.name for _, _, block in run], folder, config)
        configs.append(str(config))
    print(f"{kit.name}: {len(blocks)} cells drawn in {len(configs)} configurations, {len(refused)} accepted sets raised while drawing; "
          f"run signoff run CONFIG --only drc,lvs on {', '.join(configs)}")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
