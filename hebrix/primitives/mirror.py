# Cascoded current mirror

import klayout.db as db

from ..block import new_block
from ..draw import GRID_NM, box, least_length, least_width, snap_down, snap_up, stack
from ..params import Field, parse, tag
from . import mos, ring

RATIO = 16
DUMMIES = 4

FIELDS = {
    "kind": Field(str, choices=("nmos", "pmos")),
    "w": Field(float),
    "l": Field(float),
    "ratio": Field(int),
    "cascode_w": Field(float),
    "cascode_l": Field(float),
    "dummies": Field(int, 1),
    "tie_width": Field(float, 0.5),
    "bus_width": Field(float, 1.0),
}


def check(kit, given):
    values = parse("mirror", given, FIELDS)
    if not 1 <= values["ratio"] <= RATIO:
        raise ValueError(f"ratio = {values['ratio']} is outside 1 to {RATIO} (Hebrix's generator)")
    if not 0 <= values["dummies"] <= DUMMIES:
        raise ValueError(f"dummies = {values['dummies']} is outside 0 to {DUMMIES} per side (Hebrix's generator)")
    mos.check(kit, {key: values[key] for key in ("kind", "w", "l", "tie_width", "bus_width")} | {"fingers": 2})
    kit.check("bus_width", values["bus_width"], "stacked_bus_width")
    for name, limit in (("cascode_w", "mos_w"), ("cascode_l", "mos_l")):
        kit.nm(name, values[name])
        kit.check(name, values[name], limit)
    total, high = 2 * (1 + values["ratio"]) + 2 * values["dummies"], kit.limits["mos_fingers"].high
    if total > high:
        raise ValueError(f"ratio = {values['ratio']} with dummies = {values['dummies']} gives {total} gates, over {high:g} on {kit.name}")
    return values


def name(kit, values):
    text = (f"{kit.short}_mirror_{values['kind']}_w{tag(values['w'])}_l{tag(values['l'])}_r{values['ratio']}"
            f"_cw{tag(values['cascode_w'])}_cl{tag(values['cascode_l'])}_d{values['dummies']}")
    for key, short in (("tie_width", "t"), ("bus_width", "b")):
        if values[key] != FIELDS[key].default:
            text += f"_{short}{tag(values[key])}"
    return text


def order(values):
    """The net of each strip of the mirror row: the reference unit first, then the output units."""
    strips = ["S"] * (values["dummies"] + 1)
    for net in ["X1", *["X2"] * values["ratio"]]:
        strips += [net, "S"]
    return strips + ["S"] * values["dummies"]


def cascode(kit, values, fingers, layout):
    given = {"kind": values["kind"], "w": values["cascode_w"], "l": values["cascode_l"], "fingers": fingers,
             "tie_width": values["tie_width"], "bus_width": values["bus_width"]}
    return mos.device(kit, mos.check(kit, given), layout)


def extent(canvas, side):
    """The top or bottom of the shapes below Metal1 in a canvas."""
    kit = canvas.kit
    edges = []
    for layer in ("diff", "tap", "poly", "contact", "pplus", "nplus", "npc", "nwell"):
        if layer in kit.layers:
            shapes = canvas.cell.bbox(canvas.layout.layer(*kit.layer(layer)))
            if not shapes.empty():
                edges.append(getattr(shapes, side))
    return max(edges) if side == "top" else min(edges)


def mirror(kit, given, layout=None):
    values = check(kit, given)
    block = new_block(kit, name(kit, values), layout)
    canvas = block.canvas
    nets = order(values)
    # Space the strips for the run of two neighbouring source strips, which both reach up to the source bus
    reach = max(kit.space("metal2", 10**9, 10**9), kit.wide_space("metal2"))
    geometry = mos.row(kit, values, len(nets) - 1, kit.nm("w", values["w"]) + reach)
    width, length = geometry.width, geometry.length
    strips = mos.draw_strips(canvas, geometry)
    bus_height = kit.nm("bus_width", values["bus_width"])
    space = mos.bus_space(kit, strips, bus_height)

    # Draw the mirror gates with one bar above the row, dummies included
    bar_height, bar_length = mos.bar_size(kit)
    offset = mos.gate_offset(kit, values["kind"])
    left, right = geometry.gate(0), geometry.gate(geometry.fingers - 1) + length
    poly = db.Region()
    for index in range(geometry.fingers):
        poly.insert(box(geometry.gate(index), -kit.rule("poly_endcap"), geometry.gate(index) + length, width + offset + bar_height))
    bar = box(left, width + offset, right, width + offset + bar_height)
    poly.insert(bar)
    canvas.region("poly", poly.merged())
    gate = mos.draw_strap(canvas, bar, width)

    # Join the sources to a Metal2 bus above the row
    source = box(strips[0].left, width + space, strips[-1].right, width + space + bus_height)
    canvas.rect("metal2", source)
    for net, strip in zip(nets, strips):
        if net == "S":
            canvas.rect("metal2", box(strip.left, strip.bottom, strip.right, source.bottom))

    # Place the reference cascode left of the output drains and the output cascodes right of it
    reference, reference_pins = cascode(kit, values, 2, block.layout)
    output, output_pins = cascode(kit, values, 2 * values["ratio"], block.layout)
    clear = max(space, kit.wide_space("metal1"), *(kit.rule(rule) for rule in ("diff_space", "poly_space", "pplus_space", "nplus_space", "npc_space") if rule in kit.rules))
    drops = {}

    # Drop the cascodes below the row far enough that their poly and implants clear the row's
    row_bottom = min(extent(canvas, "bottom"), 0)
    dy = min(-space - reference_pins.source.top, row_bottom - clear - max(extent(reference, "top"), extent(output, "top")))
    dy = snap_down(dy)
    # Keep the reference cascode's source bus clear of the output drains that pass beside it
    outputs = [index for index, net in enumerate(nets) if net == "X2"]
    dx = strips[outputs[0]].left - space - reference_pins.source.right
    dx = snap_down(dx)
    canvas.place(reference, dx, dy)
    drops["X1"] = reference_pins.source.moved(dx, dy)
    centre = (strips[outputs[0]].center().x + strips[outputs[-1]].center().x) // 2
    odx = max(centre - output.bbox().center().x, reference.bbox().right + dx + clear - output.bbox().left)
    odx = snap_down(odx)
    canvas.place(output, odx, dy)
    drops["X2"] = output_pins.source.moved(odx, dy)

    # Run each mirror drain down to its cascode's source bus
    for net in ("X1", "X2"):
        used = [strip for strip, strip_net in zip(strips, nets) if strip_net == net]
        landing = drops[net]
        canvas.rect("metal2", box(min(landing.left, used[0].left), landing.bottom, max(landing.right, used[-1].right), landing.top))
        for strip in used:
            canvas.rect("metal2", box(strip.left, landing.top, strip.right, strip.bottom))

    # Join the cascode gates and carry the reference drain to the mirror gates on the left
    reference_gate, output_gate = reference_pins.gate.moved(dx, dy), output_pins.gate.moved(odx, dy)
    casc = box(reference_gate.left, max(reference_gate.bottom, output_gate.bottom), output_gate.right, min(reference_gate.top, output_gate.top))
    canvas.rect("metal1", casc)
    reference_drain, output_drain = reference_pins.drain.moved(dx, dy), output_pins.drain.moved(odx, dy)
    rise = least_width(kit, "metal1", "metal3")
    lane = min(strips[0].left, reference_drain.left) - space - rise
    lane = snap_down(lane)
    lower = box(lane, reference_drain.bottom, reference_drain.right, reference_drain.top)
    canvas.rect("metal2", lower)
    stack(canvas, box(lane, lower.bottom, lane + rise, lower.top), "metal2", "metal3")
    tall = max(least_length(kit, "metal1", "metal3"), snap_up(-(-kit.area("metal_area") // rise), 2 * GRID_NM))
    upper = box(lane, gate.bottom, gate.right, max(gate.top, gate.bottom + tall))
    canvas.rect("metal1", upper)
    stack(canvas, box(lane, upper.bottom, lane + rise, upper.top), "metal1", "metal3")
    canvas.rect("metal3", box(lane, lower.bottom, lane + rise, upper.top))
    mos.draw_implant(canvas, values["kind"], geometry.diffusion)

    # Tie the body with a ring around the whole mirror
    gap = mos.clearance(kit, values["kind"])
    tie = ring.draw(canvas, "substrate" if values["kind"] == "nmos" else "well", canvas.bbox().enlarged(gap, gap), kit.nm("tie_width", values["tie_width"]))

    block.port("IN", "metal2", lower)
    block.port("OUT", "metal2", output_drain)
    block.port("CASC", "metal1", casc)
    block.port("S", "metal2", source)
    block.port("B", "metal1", tie)
    model = kit.devices[values["kind"]]
    units = {"XM1": ("X1", "IN", "S", 1, "w", "l"), "XM2": ("X2", "IN", "S", values["ratio"], "w", "l"),
             "XM3": ("IN", "CASC", "X1", 1, "cascode_w", "cascode_l"), "XM4": ("OUT", "CASC", "X2", values["ratio"], "cascode_w", "cascode_l")}
    for card, (drain, gate_net, source_net, count, w_key, l_key) in units.items():
        block.devices.append(kit.mos_card(card, [drain, gate_net, source_net, "B"], model, values[w_key] * 2 * count, values[l_key], 2 * count))

    # List the dummies, drain and source on S and gate on IN, as one device of all their fingers
    if values["dummies"]:
        dummies = 2 * values["dummies"]
        block.devices.append(kit.mos_card("XM5", ["S", "IN", "S", "B"], model, values["w"] * dummies, values["l"], dummies))
    block.values = values
    block.substrate = {"B"} if values["kind"] == "nmos" else set()
    return block
