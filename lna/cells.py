# LNA cells

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hebrix import kits  # noqa: E402
from hebrix.block import Instance, new_block, new_layout  # noqa: E402
from hebrix import netlist  # noqa: E402
from hebrix.cli import write_cell  # noqa: E402
from hebrix.primitives import capacitor, mirror, mos, pair, resistor  # noqa: E402

PARAMS = ROOT / "lna" / "params.toml"
KIT = "sg13g2"
BLOCKS = ("lna", "lna_buffer")
PRIMITIVES = {"mos": mos, "pair": pair, "mirror": mirror, "resistor": resistor, "capacitor": capacitor}


def roles(path=PARAMS):
    """Each block's devices as (block, role, primitive, parameters), in the order of the file."""
    text = tomllib.loads(Path(path).read_text())
    found = []
    for block in BLOCKS:
        if block not in text:
            raise ValueError(f"{path} has no [{block}] table")
        for role, entry in text[block].items():
            if not isinstance(entry, dict) or "primitive" not in entry:
                raise ValueError(f"{path}: {block}.{role} names no primitive")
            values = dict(entry)
            primitive = values.pop("primitive")
            if primitive not in PRIMITIVES:
                raise ValueError(f"{path}: {block}.{role} asks for primitive {primitive!r}; known are {', '.join(PRIMITIVES)}")
            found.append((block, role, primitive, values))
    return found


def role_cell(kit, block, role, inner, layout):
    """A cell named for the device's role that places the primitive's cell and keeps its ports."""
    outer = new_block(kit, f"{block}_{role}", layout)
    outer.canvas.place(inner.canvas)
    for port in inner.ports:
        outer.port(port, *inner.shapes[port])
    outer.instances.append(Instance("X1", inner, list(inner.ports)))
    outer.values = dict(inner.values)
    outer.substrate = set(inner.substrate)
    return outer


def draw(kit, layout, path=PARAMS):
    """Every role cell of both blocks as (block, role, cell), the primitives drawn once each into layout."""
    drawn, cells = {}, []
    for block, role, primitive, values in roles(path):
        module = PRIMITIVES[primitive]
        key = module.name(kit, module.check(kit, values))
        if key not in drawn:
            drawn[key] = getattr(module, primitive)(kit, values, layout)
        cells.append((block, role, role_cell(kit, block, role, drawn[key], layout)))
    return cells


def build(out, path=PARAMS):
    kit = kits.load(KIT)
    cells = [(block, cell) for block, _, cell in draw(kit, new_layout(), path)]

    # Write every role cell with the primitive it places
    folder = Path(out) / "lna"
    for _, cell in cells:
        write_cell(cell, folder)
        print(f"built {cell.name} from {cell.instances[0].block.name}")
    (folder / "cells.txt").write_text("".join(f"{cell.name}\n" for _, cell in cells))

    # Gather the subcircuits under each block, for the netlist that xschem writes of it
    for block in BLOCKS:
        seen, text = set(), []
        for _, cell in filter(lambda entry: entry[0] == block, cells):
            text += netlist.subcircuits(cell, seen)
        (folder / "spice" / f"{block}_cells.spice").write_text(f"* Cells of {block}, written by lna/cells.py from lna/params.toml\n" + "\n\n".join(text) + "\n")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/cells.py")
    parser.add_argument("--out", default="build")
    parser.add_argument("--params", default=str(PARAMS))
    arguments = parser.parse_args(argv)
    try:
        build(arguments.out, arguments.params)
    except ValueError as error:
        print(f"lna/cells.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
