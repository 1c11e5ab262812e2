# Substrate and well rings

import klayout.db as db

from ..block import new_block
from ..draw import box, cut_area, cut_boxes, snap_up
from ..params import Field, parse, tag

FIELDS = {
    "kind": Field(str, choices=("substrate", "well")),
    "width": Field(float),
    "inner_width": Field(float),
    "inner_height": Field(float),
    "net": Field(str, ""),
}


def check(kit, given):
    values = parse("ring", given, FIELDS)
    for name in ("width", "inner_width", "inner_height"):
        kit.nm(name, values[name])
    kit.check("width", values["width"], "ring_width")
    least, source = least_inner(kit, values["kind"])
    for name in ("inner_width", "inner_height"):
        if kit.nm(name, values[name]) < least:
            raise ValueError(f"{name} = {values[name]:g} is under {least / 1000:g} um for a {values['kind']} ring on {kit.name} ({source})")

    # Refuse an inner box whose holes in the tap and the implant enclose less than the kit's least enclosed areas
    width = kit.nm("inner_width", values["inner_width"])
    for layer, inset in holes(kit, values["kind"]):
        rule = f"{layer}_enclosed_area"
        if rule not in kit.rules:
            continue
        height = snap_up(2 * inset - (-kit.area(rule) // (width - 2 * inset)))
        if kit.nm("inner_height", values["inner_height"]) < height:
            raise ValueError(f"inner_height = {values['inner_height']:g} is under {height / 1000:g} um with inner_width = "
                             f"{values['inner_width']:g} for a {values['kind']} ring on {kit.name}, where the hole in its "
                             f"{layer} encloses less than {kit.rules[rule].value:g} um² ({kit.rules[rule].source})")
    values["net"] = values["net"] or {"substrate": "VSS", "well": "VDD"}[values["kind"]]
    return values


def implant(kit, kind):
    """The implant layer over the tap and the rule that encloses the tap with it, or None where the kit draws none."""
    layer, tap = ("pplus", "ptap") if kind == "substrate" else ("nplus", "ntap")
    return (layer, f"{layer}_enclose_{tap}") if layer in kit.layers else None


def holes(kit, kind):
    """The layers with a hole inside the ring, each with the inset of its hole from the inner box in nm."""
    found = [("diff", 0)]
    layers = implant(kit, kind)
    if layers:
        found.append((layers[0], kit.rule(layers[1])))
    return found


def least_inner(kit, kind):
    """The narrowest inner side in nm and the rules behind it."""
    rules = kit.rules
    least = 2 * kit.rule("diff_enclose_contact") + kit.rule("contact_size")
    source = f"{rules['contact_size'].source} with {rules['diff_enclose_contact'].source} on both sides"

    # Keep the hole in the implant ring as wide as the implant's space, since a narrower hole is a space error
    found = implant(kit, kind)
    if found:
        layer, enclose = found
        hole = 2 * kit.rule(enclose) + kit.rule(f"{layer}_space")
        if hole > least:
            least, source = hole, f"{rules[f'{layer}_space'].source} across the implant's hole with {rules[enclose].source} on both sides"
    return least, source


def sides(inner, width):
    """The four bars of a ring around inner: bottom and top run the full width."""
    outer = inner.enlarged(width, width)
    return [box(outer.left, outer.bottom, outer.right, inner.bottom), box(outer.left, inner.top, outer.right, outer.top),
            box(outer.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, outer.right, inner.top)]


def draw(canvas, kind, inner, width):
    """Draw a tie ring around the box inner on canvas; returns its bottom Metal1 bar, which carries the label."""
    kit = canvas.kit
    bars = sides(inner, width)
    for bar in bars:
        canvas.rect("tap", bar)

    # Fill each bar with cuts up to Metal1, keeping the side bars' cuts clear of the corners
    for step in kit.route("tap", "metal1"):
        space = kit.rule(step.space)
        for index, bar in enumerate(bars):
            canvas.rect(step.above, bar)
            area = cut_area(kit, step, bar)
            if index >= 2:
                area = box(area.left, bar.bottom + space, area.right, bar.top - space)
            if area.width() > 0 and area.height() > 0:
                for shape in cut_boxes(kit, step, area):
                    canvas.rect(step.layer, shape)

    outer = inner.enlarged(width, width)
    found = implant(kit, kind)
    if found:
        layer, enclose = found
        grow = kit.rule(enclose)
        canvas.region(layer, db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))
    if kind == "well":
        grow = kit.rule("nwell_enclose_ntap")
        canvas.rect("nwell", outer.enlarged(grow, grow))
    return bars[0]


def extent(kit, kind, inner, width):
    """The outer box of a ring with its implant or well."""
    outer = inner.enlarged(width, width)
    grow = kit.rule("pplus_enclose_ptap") if kind == "substrate" else kit.rule("nwell_enclose_ntap")
    return outer.enlarged(grow, grow)


def ring(kit, given, layout=None):
    values = check(kit, given)
    width = kit.nm("width", values["width"])
    inner = box(0, 0, kit.nm("inner_width", values["inner_width"]), kit.nm("inner_height", values["inner_height"]))
    size = f"{tag(values['inner_width'])}x{tag(values['inner_height'])}_w{tag(values['width'])}"
    if given.get("net"):
        size += f"_{values['net']}"
    block = new_block(kit, f"{kit.short}_ring_{values['kind']}_{size}", layout)
    label = draw(block.canvas, values["kind"], inner, width)
    block.port(values["net"], "metal1", label)
    block.values = values
    block.substrate = {values["net"]} if values["kind"] == "substrate" else set()
    return block
