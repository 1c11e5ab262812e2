# Multi-finger MOS

import dataclasses
import weakref

import klayout.db as db

from ..block import new_block
from ..draw import GRID_NM, Canvas, box, cut_area, cut_boxes, least_width, snap_down, snap_up, stack
from ..params import Field, parse, tag
from . import ring

_DRAWN = weakref.WeakKeyDictionary()

FIELDS = {
    "kind": Field(str, choices=("nmos", "pmos")),
    "w": Field(float),
    "l": Field(float),
    "fingers": Field(int),
    "gate": Field(str, "one", ("one", "both")),
    "columns": Field(int, 1, (1, 2, 3)),
    "tie_width": Field(float, 0.5),
    "bus_width": Field(float, 1.0),
}


def check(kit, given):
    values = parse("mos", given, FIELDS)
    for name in ("w", "l", "tie_width", "bus_width"):
        kit.nm(name, values[name])
    kit.check("w", values["w"], "mos_w")
    kit.check("l", values["l"], "mos_l")
    kit.check("fingers", values["fingers"], "mos_fingers")
    kit.check("tie_width", values["tie_width"], "ring_width")
    kit.check("bus_width", values["bus_width"], "bus_width")
    return values


def name(kit, values):
    """The cell name; a parameter left at its default adds nothing to it."""
    text = f"{kit.short}_{values['kind']}_w{tag(values['w'])}_l{tag(values['l'])}_f{values['fingers']}"
    for key, short in (("gate", "g"), ("columns", "c"), ("tie_width", "t"), ("bus_width", "b")):
        if values[key] != FIELDS[key].default:
            text += f"_{short}{'2' if key == 'gate' else tag(values[key])}"
    return text


@dataclasses.dataclass
class Terminals:
    drain: db.Box
    gate: db.Box
    source: db.Box


@dataclasses.dataclass
class Row:
    """A diffusion with its gates; x positions in nm from the diffusion's left edge."""

    width: int
    length: int
    fingers: int
    enclose: int
    span: int
    end: int
    pitch: int
    strip_width: int
    upper_width: int
    inset: int

    @property
    def diffusion(self):
        return box(0, 0, 2 * self.end + self.fingers * self.pitch - (self.pitch - self.length), self.width)

    def gate(self, index):
        return self.end + index * self.pitch

    def centre(self, index):
        """The middle of the source or drain strip left of gate index."""
        return self.enclose + self.span // 2 + index * self.pitch


def row(kit, values, fingers, run=None):
    """The pitches and strip widths of a row of fingers drawn from values; run is the longest parallel run of two Metal2 strips."""
    width, length = kit.nm("w", values["w"]), kit.nm("l", values["l"])
    diff_cut = kit.cut("diff", kit.local)
    size, gap, enclose = kit.rule("contact_size"), kit.rule("contact_space_gate"), kit.rule("diff_enclose_contact")
    columns = values.get("columns", 1)
    span = columns * size + (columns - 1) * kit.rule(diff_cut.space)
    end, inner = enclose + span + gap, 2 * gap + span
    pitch = length + inner
    inset = max(kit.rule(diff_cut.below_endcap), kit.rule(diff_cut.above_endcap))
    areas = [kit.area(f"{layer}_area") for layer in (kit.local, "metal1") if f"{layer}_area" in kit.rules]
    least = max(span + 2 * kit.rule(diff_cut.above_enclosure), least_width(kit, kit.local, "metal2"),
                *(snap_up(-(-area // width), 2 * GRID_NM) for area in areas))
    # Keep the Metal1 strips just under the wide-metal width, so that the plain space rather than the wide one sets their space to the gate strap
    strip_width = snap_down(max(least, min(pitch - kit.wide_space("metal1"), kit.narrow("metal1") - 10)), 2 * GRID_NM)

    # Draw the Metal2 strips as wide as their space allows, since they carry the finger current, but no wider than the last
    # wide-metal width, past which SKY130 adds the m2.3a halo around each strip and SG13G2 a 0.6 um space
    upper_width = max(strip_width, min(kit.widest("metal2", pitch, run or width), kit.broad("metal2")))
    return Row(width, length, fingers, enclose, span, end, pitch, strip_width, upper_width, inset)


def draw_strips(canvas, geometry):
    """Draw the diffusion and a contact column with a strip up to Metal2 on each source and drain; returns the Metal2 strips."""
    kit = canvas.kit
    diff_cut = kit.cut("diff", kit.local)
    canvas.rect("diff", geometry.diffusion)
    strips = []
    for index in range(geometry.fingers + 1):
        centre, half = geometry.centre(index), geometry.span // 2
        for shape in cut_boxes(kit, diff_cut, box(centre - half, geometry.inset, centre + half, geometry.width - geometry.inset)):
            canvas.rect(diff_cut.layer, shape)
        stack(canvas, box(centre - geometry.strip_width // 2, 0, centre + geometry.strip_width // 2, geometry.width), kit.local, "metal2")
        strips.append(box(centre - geometry.upper_width // 2, 0, centre + geometry.upper_width // 2, geometry.width))
    return strips


def gate_offset(kit, kind):
    """The least distance from the diffusion to a contacted poly bar."""
    poly_cut = kit.cut("poly", kit.local)
    offset = kit.rule("poly_endcap")
    for name in ("poly_contact_space_diff", f"poly_contact_space_{kind[0]}diff"):
        if name in kit.rules:
            offset = max(offset, kit.rule(name) - kit.rule(poly_cut.below_enclosure))
    return offset


def bar_size(kit):
    """The height of a contacted poly bar and its least length."""
    poly_cut = kit.cut("poly", kit.local)
    size = kit.rule(poly_cut.size)
    return size + 2 * kit.rule(poly_cut.below_enclosure), size + 2 * max(kit.rule(poly_cut.below_endcap), kit.rule(poly_cut.above_endcap))


def strap_space(kit):
    return max(kit.wide_space("metal1"), kit.rule(f"{kit.local}_space"))


def draw_strap(canvas, bar, width):
    """Contact a poly bar and strap it up to Metal1, keeping the strap at the wide-metal space from strips 0 to width; returns the strap."""
    kit = canvas.kit
    poly_cut = kit.cut("poly", kit.local)
    space, tall = strap_space(kit), least_width(kit, kit.local, "metal1")
    area = cut_area(kit, poly_cut, bar)
    for shape in cut_boxes(kit, poly_cut, area):
        canvas.rect(poly_cut.layer, shape)
    if "npc" in kit.layers:
        grow = kit.rule("npc_enclose_contact")
        canvas.rect("npc", area.enlarged(grow, grow))
    upper = bar.bottom > 0
    reach = max(kit.rule(poly_cut.above_enclosure), (area.bottom - width - space) if upper else (-space - area.top))
    low, high = area.bottom - reach, area.top + reach
    if high - low < tall:
        low, high = (low, low + tall) if upper else (high - tall, high)
    short = max(0, -(-kit.area("metal1_area") // (high - low)) - bar.width())
    grow = snap_up(short, 2 * GRID_NM) // 2
    return stack(canvas, box(bar.left - grow, low, bar.right + grow, high), kit.local, "metal1")


def draw_implant(canvas, kind, diffusion):
    kit = canvas.kit
    implant = "pplus" if kind == "pmos" else "nplus"
    if implant in kit.layers:
        grow = max(kit.rule(f"{implant}_enclose_{kind[0]}gate"), kit.rule(f"{implant}_enclose_{kind[0]}diff"))
        canvas.rect(implant, diffusion.enlarged(grow, grow))


def draw_device(canvas, values):
    """Draw the fingers with their straps at the origin; returns the boxes that carry D, G and S."""
    kit = canvas.kit
    geometry = row(kit, values, values["fingers"])
    width, length, fingers = geometry.width, geometry.length, geometry.fingers
    strips = draw_strips(canvas, geometry)

    # Draw the gates with a contacted poly bar on one or both sides
    bar_height, bar_length = bar_size(kit)
    offset = gate_offset(kit, values["kind"])
    left, right = geometry.gate(0), geometry.gate(fingers - 1) + length
    grow = snap_up(max(0, bar_length - (right - left)), 2 * GRID_NM) // 2
    poly = db.Region()
    bottom = -offset - (bar_height if values["gate"] == "both" else 0)
    for index in range(fingers):
        poly.insert(box(geometry.gate(index), bottom, geometry.gate(index) + length, width + offset + bar_height))
    bars = [box(left - grow, width + offset, right + grow, width + offset + bar_height)]
    if values["gate"] == "both":
        bars.append(box(left - grow, -offset - bar_height, right + grow, -offset))
    for bar in bars:
        poly.insert(bar)
    canvas.region("poly", poly.merged())

    # Strap the gate contacts up to Metal1 and join two straps on the left
    straps = [draw_strap(canvas, bar, width) for bar in bars]
    if len(straps) == 2:
        space = strap_space(kit)
        side = box(strips[0].left - space - straps[0].height(), straps[1].bottom, strips[0].left - space, straps[0].top)
        canvas.rect("metal1", side)
        straps = [box(side.left, strap.bottom, strap.right, strap.top) for strap in straps]
        for strap in straps:
            canvas.rect("metal1", strap)

    drain_bus, source_bus = draw_buses(canvas, strips, width, 0, kit.nm("bus_width", values["bus_width"]))
    draw_implant(canvas, values["kind"], geometry.diffusion)
    return Terminals(drain_bus, straps[0], source_bus)


def bus_space(kit, strips, height):
    """The space from the ends of strips to a Metal2 bus of this height across them, and from a bus end to a strip's side."""
    widest = max(max(strip.width() for strip in strips), height)
    return max(kit.wide_space("metal2"), kit.space("metal2", widest, widest))


def draw_buses(canvas, strips, top, bottom, height):
    """Join the even strips to a Metal2 source bus above top and the odd ones to a drain bus below bottom."""
    space = bus_space(canvas.kit, strips, height)
    source_bus = box(strips[0].left, top + space, strips[-1].right, top + space + height)
    drain_bus = box(strips[0].left, bottom - space - height, strips[-1].right, bottom - space)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            canvas.rect("metal2", box(strip.left, strip.bottom, strip.right, source_bus.bottom))
        else:
            canvas.rect("metal2", box(strip.left, drain_bus.top, strip.right, strip.top))
    canvas.rect("metal2", source_bus)
    canvas.rect("metal2", drain_bus)
    return drain_bus, source_bus


def clearance(kit, kind):
    """The space from a device's extent, its own implant included, to the inner edge of its tie ring."""
    terms = [("diff_space",), ("poly_space_diff",), (f"{kit.local}_space",)]
    if kind == "nmos":
        terms += [("pplus_space_ngate", "pplus_enclose_ptap"), ("pplus_space_ndiff", "pplus_enclose_ptap"), ("pplus_enclose_ptap",)]
    else:
        terms += [("pplus_space_ntap",), ("nplus_enclose_ntap",)]
    return max(kit.wide_space("metal1"), *(sum(kit.rule(name) for name in term) for term in terms if all(name in kit.rules for name in term)))


def device(kit, values, layout):
    """The fingers and straps of a checked parameter set, as a cell of their own; drawn once for each layout."""
    drawn = _DRAWN.setdefault(layout, {})
    cell_name = f"{name(kit, values)}_device"
    if cell_name not in drawn:
        canvas = Canvas(kit, layout, cell_name)
        drawn[cell_name] = canvas, draw_device(canvas, values)
    return drawn[cell_name]


def mos(kit, given, layout=None):
    values = check(kit, given)
    block = new_block(kit, name(kit, values), layout)
    canvas = block.canvas
    fingers, terminals = device(kit, values, block.layout)
    canvas.place(fingers)
    gap = clearance(kit, values["kind"])
    tie = ring.draw(canvas, "substrate" if values["kind"] == "nmos" else "well", canvas.bbox().enlarged(gap, gap), kit.nm("tie_width", values["tie_width"]))
    block.port("D", "metal2", terminals.drain)
    block.port("G", "metal1", terminals.gate)
    block.port("S", "metal2", terminals.source)
    block.port("B", "metal1", tie)
    block.devices.append(card(kit, values, ["D", "G", "S", "B"]))
    block.values = values
    block.substrate = {"B"} if values["kind"] == "nmos" else set()
    return block


def card(kit, values, nets, index=1):
    return kit.mos_card(f"XM{index}", nets, kit.devices[values["kind"]], values["w"] * values["fingers"], values["l"], values["fingers"])
