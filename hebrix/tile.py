# Test tiles

import itertools
import tomllib
from pathlib import Path

import klayout.db as db

from . import kits
from .block import Instance, new_block, new_layout
from .draw import box, snap_down
from .primitives import capacitor, mirror, mos, pair, resistor, ring

TILE = Path(__file__).resolve().parent.parent / "tiles" / "tile.toml"
GAP_NM = 2000
ROW_NM = 120000
SUBSTRATE = "VSS"
PRIMITIVES = ("mos", "pair", "mirror", "resistor", "capacitor", "ring")


def _pick(value, kit, lengths):
    if isinstance(value, dict):
        if kit.name not in value:
            raise ValueError(f"the tile gives no value for {kit.name} in {value}")
        value = value[kit.name]
    if isinstance(value, str) and value in lengths:
        return _pick(lengths[value], kit, {})
    return value


def parameter_sets(kit, path=TILE):
    """Every (primitive, parameters) of the tile list, with per-kit values resolved."""
    text = tomllib.loads(Path(path).read_text())
    unknown = sorted(set(text) - {"lengths", *PRIMITIVES})
    if unknown:
        raise ValueError(f"{path}: unknown table {unknown[0]!r}")
    lengths = text.get("lengths", {})
    found = []
    for primitive in PRIMITIVES:
        for entry in text.get(primitive, []):
            axes = {key: value if isinstance(value, list) else [value] for key, value in entry.items()}
            for combination in itertools.product(*axes.values()):
                values = {key: value for key, value in zip(axes, combination)}
                if isinstance(values.get("device"), dict):
                    values["device"] = {key: _pick(value, kit, lengths) for key, value in values["device"].items()}
                found.append((primitive, {key: value if key == "device" else _pick(value, kit, lengths) for key, value in values.items()}))
    return found


def guard_gap(kit, block):
    """The gap in nm from a block's box to its guard ring: the tap's clearance, or the wide-metal space of its Metal1."""
    gap = kit.rule("nwell_space_ptap") + kit.rule("pplus_enclose_ptap")

    # Take the wide space wherever any part of the block's Metal1 is wider than the rule's width, as the decks measure it.
    # A coupling array without its tie ring brings its Metal1 tracks out to its edge.
    metal1 = db.Region(block.cell.begin_shapes_rec(block.layout.layer(*kit.layer("metal1")))).merged()
    for rule in kit.wide.get("metal1", ()):
        width, _, space = rule.nm
        if not metal1.sized(-(width // 2)).is_empty():
            gap = max(gap, space)
    return gap


def guarded(kit, block, layout):
    """The block inside the substrate ring that a real block gives it, unless its own tie ring is that ring."""
    if block.substrate:
        return block
    outer = new_block(kit, f"{block.name}_guarded", layout)
    outer.canvas.place(block.canvas)
    gap = guard_gap(kit, block)
    tie = ring.draw(outer.canvas, "substrate", block.cell.bbox().enlarged(gap, gap), kit.nm("width", 0.5))
    for port in block.ports:
        outer.port(port, *block.shapes[port])
    outer.port(SUBSTRATE, "metal1", tie)
    outer.devices = list(block.devices)
    outer.values = dict(block.values)
    outer.substrate = {SUBSTRATE}
    return outer


def ring_test(kit, values, layout):
    """A ring around a one-finger device of the type it ties, so that the cell has a device to compare."""
    values = dict(values)
    inside = values.pop("device", None)
    if not isinstance(inside, dict):
        raise ValueError("ring: the tile gives each ring a device table (w, l, fingers)")
    block = ring.ring(kit, values, layout)
    kind = "nmos" if block.values["kind"] == "substrate" else "pmos"
    fingers = mos.check(kit, {"kind": kind, **inside})
    cell, terminals = mos.device(kit, fingers, layout)
    inner = box(0, 0, kit.nm("inner_width", values["inner_width"]), kit.nm("inner_height", values["inner_height"]))
    extent = cell.bbox().enlarged(mos.clearance(kit, kind), mos.clearance(kit, kind))
    if extent.width() > inner.width() or extent.height() > inner.height():
        raise ValueError(f"ring: the device needs an inner box of {extent.width() / 1000:g} x {extent.height() / 1000:g} um")
    dx, dy = inner.center().x - extent.center().x, inner.center().y - extent.center().y
    dx, dy = snap_down(dx), snap_down(dy)
    block.canvas.place(cell, dx, dy)
    net = block.ports[0]
    for port, shape in (("D", terminals.drain), ("G", terminals.gate), ("S", terminals.source)):
        block.port(port, "metal1" if port == "G" else "metal2", shape.moved(dx, dy))
    block.ports = [*block.ports[1:], net]
    block.devices.append(mos.card(kit, fingers, ["D", "G", "S", net]))
    return block


def draw_primitive(kit, primitive, values, layout):
    if primitive == "mos":
        return mos.mos(kit, values, layout)
    if primitive == "pair":
        return pair.pair(kit, values, layout)
    if primitive == "mirror":
        return mirror.mirror(kit, values, layout)
    if primitive == "resistor":
        return resistor.resistor(kit, values, layout)
    if primitive == "capacitor":
        return capacitor.capacitor(kit, values, layout)
    return ring_test(kit, values, layout)


def instances(kit, path=TILE, layout=None):
    """The tile's cells, each in the rings it needs, drawn into one layout."""
    layout = layout or new_layout()
    return [guarded(kit, draw_primitive(kit, primitive, values, layout), layout) for primitive, values in parameter_sets(kit, path)]


def tile(kit_name, path=TILE):
    kit = kits.load(kit_name)
    layout = new_layout()
    cells = instances(kit, path, layout)
    top = new_block(kit, f"{kit.short}_tile", layout)
    x = y = row = 0
    for index, cell in enumerate(cells):
        extent = cell.cell.bbox()
        if x and x + extent.width() > ROW_NM:
            x, y, row = 0, y + row + GAP_NM, 0
        dx, dy = x - extent.left, y - extent.bottom
        top.canvas.place(cell.canvas, dx, dy)
        nets = []
        for port in cell.ports:
            metal, shape = cell.shapes[port]
            if port in cell.substrate:
                nets.append(SUBSTRATE)
                continue
            nets.append(f"I{index}_{port}")
            top.port(nets[-1], metal, shape.moved(dx, dy))
        top.instances.append(Instance(f"X{index}", cell, nets))
        x += extent.width() + GAP_NM
        row = max(row, extent.height())
    gap = kit.rule("nwell_space_ptap") + kit.rule("pplus_enclose_ptap") + GAP_NM
    tie = ring.draw(top.canvas, "substrate", top.cell.bbox().enlarged(gap, gap), kit.nm("width", 0.5))
    top.port(SUBSTRATE, "metal1", tie)
    top.substrate = {SUBSTRATE}
    return top, cells
