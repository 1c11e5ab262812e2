# Substrate and well rings

import klayout.db as db

from ..block import new_block
from ..draw import box, cut_area, cut_boxes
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
    least = 2 * kit.rule("diff_enclose_contact") + kit.rule("contact_size")
    for name in ("inner_width", "inner_height"):
        if kit.nm(name, values[name]) < least:
            raise ValueError(f"{name} = {values[name]:g} is under {least / 1000:g} um on {kit.name} ({kit.rules['contact_size'].source} with {kit.rules['diff_enclose_contact'].source} on both sides)")
    values["net"] = values["net"] or {"substrate": "VSS", "well": "VDD"}[values["kind"]]
    return values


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
    implant = "pplus" if kind == "substrate" else "nplus"
    if implant in kit.layers:
        grow = kit.rule(f"{implant}_enclose_{'ptap' if kind == 'substrate' else 'ntap'}")
        canvas.region(implant, db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow)))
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
