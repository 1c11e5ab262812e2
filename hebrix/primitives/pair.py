# Matched MOS pair

import klayout.db as db

from ..block import new_block
from ..draw import GRID_NM, box, cut_boxes, snap_down, snap_up
from ..params import Field, parse, tag
from . import mos, ring

# Repeat ABBA as its mirror BAAB, so that each device ends the row once and every source strip carries the same share of both
STYLES = {"common_centroid": ("ABBABAAB", 8), "interdigitated": ("AB", 2)}
DUMMIES = 4

FIELDS = {
    "kind": Field(str, choices=("nmos", "pmos")),
    "w": Field(float),
    "l": Field(float),
    "fingers": Field(int),
    "style": Field(str, choices=tuple(STYLES)),
    "dummies": Field(int, 1),
    "tie_width": Field(float, 0.5),
    "bus_width": Field(float, 1.0),
}


def check(kit, given):
    values = parse("pair", given, FIELDS)
    mos.check(kit, {key: values[key] for key in ("kind", "w", "l", "fingers", "tie_width", "bus_width")})

    # Check the room for the Metal3 source landing on each source strip
    kit.check("w", values["w"], "pair_w")
    kit.check("bus_width", values["bus_width"], "stacked_bus_width")
    pattern, step = STYLES[values["style"]]
    if values["fingers"] < step or values["fingers"] % step:
        raise ValueError(f"fingers = {values['fingers']} can't be split {pattern} by the {values['style']} style, which needs a multiple of {step} per device")
    if not 0 <= values["dummies"] <= DUMMIES:
        raise ValueError(f"dummies = {values['dummies']} is outside 0 to {DUMMIES} per side (Hebrix's generator)")
    total = 2 * values["fingers"] + 2 * values["dummies"]
    if total > kit.limits["mos_fingers"].high:
        raise ValueError(f"fingers = {values['fingers']} with dummies = {values['dummies']} gives {total} gates, over {kit.limits['mos_fingers'].high:g} on {kit.name}")
    return values


def name(kit, values):
    style = {"common_centroid": "cc", "interdigitated": "id"}[values["style"]]
    text = f"{kit.short}_pair_{values['kind']}_w{tag(values['w'])}_l{tag(values['l'])}_f{values['fingers']}_{style}_d{values['dummies']}"
    for key, short in (("tie_width", "t"), ("bus_width", "b")):
        if values[key] != FIELDS[key].default:
            text += f"_{short}{tag(values[key])}"
    return text


def order(values):
    """The device of each gate, dummies as None, and the net of each strip between them."""
    pattern = STYLES[values["style"]][0]
    units = pattern * (values["fingers"] // len(pattern))
    gates, strips = [None] * values["dummies"], ["S"] * (values["dummies"] + 1)
    for unit in units:
        gates += [unit, unit]
        strips += ["D1" if unit == "A" else "D2", "S"]
    gates += [None] * values["dummies"]
    strips += ["S"] * values["dummies"]
    return gates, strips


def pair(kit, given, layout=None):
    values = check(kit, given)
    block = new_block(kit, name(kit, values), layout)
    canvas = block.canvas
    gates, nets = order(values)
    geometry = mos.row(kit, values, len(gates))
    width, length = geometry.width, geometry.length
    strips = mos.draw_strips(canvas, geometry)

    # Lift the bars past the other device's gate ends
    bar_height, bar_length = mos.bar_size(kit)
    offset = max(mos.gate_offset(kit, values["kind"]), kit.rule("poly_endcap") + kit.rule("poly_space"))
    endcap = kit.rule("poly_endcap")
    top, bottom = (width + offset, width + offset + bar_height), (-offset - bar_height, -offset)

    # Draw each gate up to its device's bar, and the dummies up to bars of their own
    poly = db.Region()
    for index, device in enumerate(gates):
        low = bottom[0] if device == "B" else -endcap
        high = top[1] if device in ("A", None) else width + endcap
        poly.insert(box(geometry.gate(index), low, geometry.gate(index) + length, high))
    bars = {}
    for device, y in (("A", top), ("B", bottom)):
        used = [index for index, gate in enumerate(gates) if gate == device]
        left, right = geometry.gate(used[0]), geometry.gate(used[-1]) + length
        grow = snap_up(max(0, bar_length - (right - left)), 2 * GRID_NM) // 2
        bars[device] = box(left - grow, y[0], right + grow, y[1])
    dummy_bars = []
    if values["dummies"]:
        inner = geometry.gate(values["dummies"] - 1) + length
        outer = min(geometry.gate(0), inner - bar_length)
        dummy_bars.append(box(outer, top[0], inner, top[1]))
        inner = geometry.gate(len(gates) - values["dummies"])
        outer = max(geometry.gate(len(gates) - 1) + length, inner + bar_length)
        dummy_bars.append(box(inner, top[0], outer, top[1]))
    for bar in [*bars.values(), *dummy_bars]:
        poly.insert(bar)
    canvas.region("poly", poly.merged())

    # Strap the gates up to Metal1
    straps = {device: mos.draw_strap(canvas, bar, width) for device, bar in bars.items()}
    dummy_straps = [mos.draw_strap(canvas, bar, width) for bar in dummy_bars]
    if "npc" in kit.layers:
        canvas.close_gaps("npc", kit.rule("npc_space"))

    # Run the drains of A down and those of B up to their Metal2 buses
    bus_height = kit.nm("bus_width", values["bus_width"])
    bus_space = mos.bus_space(kit, strips, bus_height)
    buses = {
        "D1": box(strips[0].left, -bus_space - bus_height, strips[-1].right, -bus_space),
        "D2": box(strips[0].left, width + bus_space, strips[-1].right, width + bus_space + bus_height),
    }
    for net, strip in zip(nets, strips):
        if net == "D1":
            canvas.rect("metal2", box(strip.left, buses["D1"].top, strip.right, strip.top))
        elif net == "D2":
            canvas.rect("metal2", box(strip.left, strip.bottom, strip.right, buses["D2"].bottom))
    for bus in buses.values():
        canvas.rect("metal2", bus)

    # Join the sources across the middle of the row on Metal3
    cut = kit.cut("metal2", "metal3")
    landing = max(kit.rule(cut.above_enclosure), kit.rule(cut.above_endcap))
    height = min(bus_height, width - 2 * kit.rule(cut.below_endcap))
    height = snap_down(height, 2 * GRID_NM)
    middle = snap_down(width // 2)
    source = box(strips[0].left - landing, middle - height // 2, strips[-1].right + landing, middle + height // 2)

    # Inset the vias of neighbouring source strips so that two arrays side by side keep the array space
    array_space = kit.rule(cut.array_space) if cut.array_space else kit.rule(cut.space)
    inset = max(kit.rule(cut.below_enclosure), snap_up(array_space - (geometry.pitch - geometry.upper_width), 2 * GRID_NM) // 2)
    for net, strip in zip(nets, strips):
        if net != "S":
            continue
        canvas.rect("metal2", strip)
        area = box(strip.left + inset, source.bottom + landing, strip.right - inset, source.top - landing)
        cuts = cut_boxes(kit, cut, area) if area.width() > 0 and area.height() > 0 else []
        if not cuts:
            raise ValueError(f"pair: w = {values['w']:g} leaves no room for a {cut.layer} on the source strips on {kit.name}")
        for shape in cuts:
            canvas.rect(cut.layer, shape)
    canvas.rect("metal3", source)
    mos.draw_implant(canvas, values["kind"], geometry.diffusion)

    # Tie the dummy gates to the ring
    gap = mos.clearance(kit, values["kind"])
    tie_width = kit.nm("tie_width", values["tie_width"])
    inner = canvas.bbox().enlarged(gap, gap)
    tie = ring.draw(canvas, "substrate" if values["kind"] == "nmos" else "well", inner, tie_width)
    if dummy_straps:
        left, right = dummy_straps
        canvas.rect("metal1", box(inner.left, left.bottom, left.right, left.top))
        canvas.rect("metal1", box(right.left, right.bottom, inner.right, right.top))

    block.port("D1", "metal2", buses["D1"])
    block.port("D2", "metal2", buses["D2"])
    block.port("G1", "metal1", straps["A"])
    block.port("G2", "metal1", straps["B"])
    block.port("S", "metal3", source)
    block.port("B", "metal1", tie)
    for index, (drain, gate) in enumerate((("D1", "G1"), ("D2", "G2")), start=1):
        block.devices.append(kit.mos_card(f"XM{index}", [drain, gate, "S", "B"], kit.devices[values["kind"]],
                                          values["w"] * values["fingers"], values["l"], values["fingers"]))

    # List the dummies, drain and source on S and gate on B, as one device of all their fingers
    dummies = 2 * values["dummies"]
    if dummies:
        block.devices.append(kit.mos_card("XM3", ["S", "B", "S", "B"], kit.devices[values["kind"]], values["w"] * dummies, values["l"], dummies))
    block.values = values
    block.substrate = {"B"} if values["kind"] == "nmos" else set()
    return block
