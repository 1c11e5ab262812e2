# Multi-finger MOS

import dataclasses
import weakref

import klayout.db as db

from ..block import new_block
from ..draw import Canvas, box, cut_area, cut_boxes, stack
from ..params import Field, parse, tag
from . import ring

_DRAWN = weakref.WeakKeyDictionary()

FIELDS = {
    "kind": Field(str, choices=("nmos", "pmos")),
    "w": Field(float),
    "l": Field(float),
    "fingers": Field(int),
    "gate": Field(str, "one", ("one", "both")),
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
    if kit.nm("bus_width", values["bus_width"]) < kit.rule("metal_width"):
        raise ValueError(f"bus_width = {values['bus_width']:g} is under {kit.rule('metal_width') / 1000:g} um on {kit.name} (Mn.a)")
    return values


def name(kit, values):
    """The cell name; a parameter left at its default adds nothing to it."""
    text = f"{kit.short}_{values['kind']}_w{tag(values['w'])}_l{tag(values['l'])}_f{values['fingers']}"
    for key, short in (("gate", "g"), ("tie_width", "t"), ("bus_width", "b")):
        if values[key] != FIELDS[key].default:
            text += f"_{short}{'2' if key == 'gate' else tag(values[key])}"
    return text


@dataclasses.dataclass
class Terminals:
    drain: db.Box
    gate: db.Box
    source: db.Box


def draw_device(canvas, values):
    """Draw the fingers with their straps at the origin; returns the boxes that carry D, G and S."""
    kit = canvas.kit
    width, length, fingers = kit.nm("w", values["w"]), kit.nm("l", values["l"]), values["fingers"]
    size, gap, enclose = kit.rule("contact_size"), kit.rule("contact_space_gate"), kit.rule("diff_enclose_contact")
    end, inner = enclose + size + gap, 2 * gap + size
    pitch = length + inner
    diff = box(0, 0, 2 * end + fingers * length + (fingers - 1) * inner, width)
    canvas.rect("diff", diff)

    # Place a contact column, a Metal1 strip and a Metal2 strip on each source and drain
    diff_cut = kit.cut("diff", "metal1")
    least = max(size + 2 * kit.rule("metal1_enclose_contact"), kit.rule("via1_size") + 2 * kit.rule("metal1_enclose_via1"),
                kit.rule("metal1_width"), kit.rule("metal_width"), -(-kit.area("metal1_area") // width // 10) * 10)
    # Keep the Metal1 strips just under the wide-metal width, so that M1.b rather than M1.e sets their space to the gate strap
    strip_width = max(least, min(pitch - kit.rule("metal1_wide_space"), kit.rule("metal1_wide") - 10))
    strip_width -= strip_width % 10
    upper_width = max(strip_width, pitch - kit.rule("metal_space"))
    upper_width -= upper_width % 10
    strips = []
    for index in range(fingers + 1):
        centre = enclose + index * pitch + size // 2
        column = box(centre - size // 2, enclose, centre + size // 2, width - enclose)
        for shape in cut_boxes(kit, diff_cut, column):
            canvas.rect(diff_cut.layer, shape)
        stack(canvas, box(centre - strip_width // 2, 0, centre + strip_width // 2, width), "metal1", "metal2")
        strips.append(box(centre - upper_width // 2, 0, centre + upper_width // 2, width))

    # Draw the gates with a contacted poly bar on one or both sides
    endcap, bar_height = kit.rule("poly_endcap"), size + 2 * kit.rule("poly_enclose_contact")
    left, right = end, end + (fingers - 1) * pitch + length
    short = max(0, bar_height - (right - left))
    grow = -(-short // 10) * 5
    bar_span = (left - grow, right + grow)
    poly = db.Region()
    bottom = -endcap - (bar_height if values["gate"] == "both" else 0)
    for index in range(fingers):
        poly.insert(box(end + index * pitch, bottom, end + index * pitch + length, width + endcap + bar_height))
    bars = [box(bar_span[0], width + endcap, bar_span[1], width + endcap + bar_height)]
    if values["gate"] == "both":
        bars.append(box(bar_span[0], -endcap - bar_height, bar_span[1], -endcap))
    for bar in bars:
        poly.insert(bar)
    canvas.region("poly", poly.merged())

    # Strap the gate contacts in Metal1, kept at the wide-metal space from the source and drain strips
    poly_cut = kit.cut("poly", "metal1")
    space = kit.rule("metal1_wide_space")
    straps = []
    for bar in bars:
        area = cut_area(kit, poly_cut, bar)
        for shape in cut_boxes(kit, poly_cut, area):
            canvas.rect(poly_cut.layer, shape)
        reach = max(kit.rule("metal1_enclose_contact"), (area.bottom - width - space) if bar.bottom > 0 else (-space - area.top))
        strap = box(bar.left, area.bottom - reach, bar.right, area.top + reach)
        short = max(0, -(-kit.area("metal1_area") // strap.height()) - strap.width())
        grow = -(-short // 10) * 5
        straps.append(box(strap.left - grow, strap.bottom, strap.right + grow, strap.top))
    if len(straps) == 2:
        side = box(strips[0].left - space - straps[0].height(), straps[1].bottom, strips[0].left - space, straps[0].top)
        canvas.rect("metal1", side)
        straps = [box(side.left, strap.bottom, strap.right, strap.top) for strap in straps]
    for strap in straps:
        canvas.rect("metal1", strap)

    # Join sources to a Metal2 bus above and drains to one below
    bus_height, bus_space = kit.nm("bus_width", values["bus_width"]), kit.rule("metal_wide_space")
    source_bus = box(strips[0].left, width + bus_space, strips[-1].right, width + bus_space + bus_height)
    drain_bus = box(strips[0].left, -bus_space - bus_height, strips[-1].right, -bus_space)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            canvas.rect("metal2", box(strip.left, strip.bottom, strip.right, source_bus.bottom))
        else:
            canvas.rect("metal2", box(strip.left, drain_bus.top, strip.right, strip.top))
    canvas.rect("metal2", source_bus)
    canvas.rect("metal2", drain_bus)

    if values["kind"] == "pmos":
        grow = max(kit.rule("pplus_enclose_pgate"), kit.rule("pplus_enclose_pdiff"))
        canvas.rect("pplus", diff.enlarged(grow, grow))
    elif kit.n_implant:
        grow = max(kit.rule("nplus_enclose_ngate"), kit.rule("nplus_enclose_ndiff"))
        canvas.rect("nplus", diff.enlarged(grow, grow))
    return Terminals(drain_bus, straps[0], source_bus)


def clearance(kit, kind):
    """The space from a device's extent to the inner edge of its tie ring."""
    common = max(kit.rule("diff_space"), kit.rule("metal1_wide_space"), kit.rule("poly_space_diff"))
    if kind == "nmos":
        return max(common, kit.rule("pplus_space_ngate") + kit.rule("pplus_enclose_ptap"), kit.rule("pplus_space_ndiff") + kit.rule("pplus_enclose_ptap"))
    return max(common, kit.rule("pplus_space_ntap"))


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
