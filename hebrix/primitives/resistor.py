# Resistor array

from ..block import new_block
from ..draw import GRID_NM, box, least_length, snap_down, snap_up, stack
from ..params import Field, parse, tag
from . import ring

GROUPS = 4
UNITS = 16
DUMMIES = 4
ORDERS = ("common_centroid", "interdigitated")

FIELDS = {
    "w": Field(float),
    "l": Field(float),
    "units": Field(list),
    "wiring": Field(str, "series", ("series", "parallel")),
    "order": Field(str, "common_centroid", ORDERS),
    "dummies": Field(int, 1),
    "tie_width": Field(float, 0.5),
}


def check(kit, given):
    if kit.resistor_head not in HEADS:
        raise ValueError(f"{kit.name} has resistor head style {kit.resistor_head!r}, not one of {', '.join(HEADS)}")
    values = parse("resistor", given, FIELDS)
    for name in ("w", "l", "tie_width"):
        kit.nm(name, values[name])
    kit.check("w", values["w"], "resistor_w")
    if kit.resistor_widths and not any(abs(values["w"] - width) < 1e-9 for width in kit.resistor_widths):
        widths = ", ".join(f"{width:g}" for width in kit.resistor_widths)
        raise ValueError(f"w = {values['w']:g} is not one of {widths} on {kit.name} ({kit.limits['resistor_w'].source})")
    kit.check("l", values["l"], "resistor_l")
    kit.check("tie_width", values["tie_width"], "ring_width")

    # Check the groups
    units = values["units"]
    if not 1 <= len(units) <= GROUPS:
        raise ValueError(f"units = {units!r} gives {len(units)} groups, outside 1 to {GROUPS} (Hebrix's generator)")
    for count in units:
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"units = {units!r} holds {count!r}, which is not a unit count")
        if not 1 <= count <= UNITS:
            raise ValueError(f"units = {units!r} gives a group {count} units, outside 1 to {UNITS} (Hebrix's generator)")
    if values["order"] == "common_centroid" and sum(count % 2 for count in units) > 1:
        raise ValueError(f"units = {units!r} has more than one odd group, which the common_centroid order can't centre")
    if not 0 <= values["dummies"] <= DUMMIES:
        raise ValueError(f"dummies = {values['dummies']} is outside 0 to {DUMMIES} per end (Hebrix's generator)")
    return values


def name(kit, values):
    order = {"common_centroid": "cc", "interdigitated": "id"}[values["order"]]
    text = (f"{kit.short}_res_w{tag(values['w'])}_l{tag(values['l'])}_u{'x'.join(map(str, values['units']))}"
            f"_{values['wiring'][0]}_{order}_d{values['dummies']}")
    if values["tie_width"] != FIELDS["tie_width"].default:
        text += f"_t{tag(values['tie_width'])}"
    return text


def interleave(counts):
    """Spread the units of each group evenly along a row; returns the group of each position."""
    total, placed, row = sum(counts), [0] * len(counts), []
    for position in range(total):
        group = max(range(len(counts)), key=lambda index: (counts[index] * (position + 1) / total - placed[index], -index))
        placed[group] += 1
        row.append(group)
    return row


def order(values):
    """The group of each unit along the row, dummies as None."""
    counts = values["units"]
    if values["order"] == "interdigitated":
        row = interleave(counts)
    else:
        half = interleave([count // 2 for count in counts]) if any(count // 2 for count in counts) else []
        middle = [index for index, count in enumerate(counts) if count % 2]
        row = half + middle + half[::-1]
    return [None] * values["dummies"] + row + [None] * values["dummies"]


def connections(values, row):
    """The nets at the top and bottom end of each unit, from the group wiring."""
    top, bottom = [], []
    for group in range(len(values["units"])):
        members = [position for position, owner in enumerate(row) if owner == group]
        first, last = f"A{group + 1}", f"B{group + 1}"
        for index, position in enumerate(members):
            if values["wiring"] == "parallel":
                top.append((position, first))
                bottom.append((position, last))
                continue

            # Chain the units, joining them at the bottom and the top in turn
            before = first if index == 0 else f"N{group + 1}_{index}"
            after = last if index == len(members) - 1 else f"N{group + 1}_{index + 1}"
            upper, lower = (before, after) if index % 2 == 0 else (after, before)
            top.append((position, upper))
            bottom.append((position, lower))
    return dict(top), dict(bottom)


def slots(kit, width):
    """The contact slots across one slotted head, as x offsets of their left edges."""
    count = kit.resistor_slots[width]
    size, gap = kit.rule("slot_width"), kit.rule("slot_space")
    span = count * size + (count - 1) * gap
    start = snap_down((width - span) // 2)
    return [start + index * (size + gap) for index in range(count)]


def unit_space(kit, width):
    """The space between neighbouring bodies, wide enough for the contact slots and the Metal2 stubs between them."""
    space = kit.rule("resistor_space")
    if kit.resistor_head == "slot":
        margin = slots(kit, width)[0]
        space = max(space, kit.rule("slot_space") - 2 * margin)
    landing = least_length(kit, "metal2", "metal3")
    return max(space, landing + kit.space("metal2") - width)


def draw_unit(canvas, x, width, length):
    """Draw one body with its heads at x; returns the bottom and top head boxes on the conductor they are strapped on."""
    return HEADS[canvas.kit.resistor_head](canvas, x, width, length)


def draw_rppd(canvas, x, width, length):
    kit = canvas.kit
    bar, enclose, space = kit.rule("contbar_width"), kit.rule("poly_enclose_contbar"), kit.rule("resistor_contact_space")
    head = space + bar + enclose
    canvas.rect("poly", box(x, -head, x + width, length + head))
    canvas.rect("polyres", box(x, 0, x + width, length))
    heads = []
    for low in (-space - bar, length + space):
        contact = box(x + enclose, low, x + width - enclose, low + bar)
        canvas.rect("contact", contact)
        grow = kit.rule("metal1_enclose_contbar")
        heads.append(contact.enlarged(grow, grow))
        canvas.rect("metal1", heads[-1])
    return heads


def draw_xhigh(canvas, x, width, length):
    kit = canvas.kit
    endcap, slot = kit.rule("slot_endcap"), kit.rule("slot_length")
    head = slot + endcap
    canvas.rect("poly", box(x, -head, x + width, length + head))
    canvas.rect("polyres", box(x, 0, x + width, length))
    for low in (-slot, length):
        for offset in slots(kit, width):
            canvas.rect("contact", box(x + offset, low, x + offset + kit.rule("slot_width"), low + slot))
    heads = [box(x, -head, x + width, endcap), box(x, length - endcap, x + width, length + head)]
    for shape in heads:
        canvas.rect("li1", shape)
    return heads


HEADS = {"contact_bar": draw_rppd, "slot": draw_xhigh}


def draw_implants(canvas, extent, length):
    """Draw the implants and markers around the whole row of bodies."""
    kit = canvas.kit
    if kit.resistor_head == "contact_bar":
        side = kit.rule("salblock_extension")
        canvas.rect("salblock", box(extent.left - side, 0, extent.right + side, length))
        grow = kit.rule("resistor_pplus_enclose")
        canvas.rect("pplus", extent.enlarged(grow, grow))
        canvas.rect("extblock", box(extent.left - side, extent.bottom - grow, extent.right + side, extent.top + grow))
        return
    for layer, rule in (("pplus", "resistor_pplus_enclose"), ("npc", "resistor_npc_enclose")):
        grow = kit.rule(rule)
        canvas.rect(layer, extent.enlarged(grow, grow))
    grow = kit.rule("resistor_implant_enclose")
    wide = max(grow, snap_up(kit.rule("resistor_implant_width") - extent.width(), 2 * GRID_NM) // 2)
    canvas.rect("urpm", box(extent.left - wide, extent.bottom - grow, extent.right + wide, extent.top + grow))


def assign_tracks(spans, space):
    """Give each (net, left, right) span the lowest track whose last span ends a space before it."""
    ends, tracks = [], {}
    for net, left, right in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, end in enumerate(ends):
            if end + space <= left:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def stub_span(kit, head, pitch, landing, run):
    """The x span of the Metal2 stub from a head to its track, as wide as the head less the wide-metal space from the next
    unit's head, so that a head that carries milliamperes reaches its track through a row of cuts and not one."""
    gap = pitch - head.width()
    inset = 0
    while head.width() - 2 * inset > landing and gap + inset < kit.space("metal2", head.width(), run):
        inset += 10
    centre = head.left + snap_down(head.width() // 2)
    if head.width() - 2 * inset <= landing:
        return centre - landing // 2, centre + landing // 2

    # Keep the stub under the last wide-metal width, past which SKY130 adds the m2.3a halo around it
    broad = kit.broad("metal2")
    if broad is not None and head.width() - 2 * inset >= broad:
        half = snap_down((broad - 10) // 2)
        return centre - half, centre + half
    return head.left + inset, head.right - inset


def resistor(kit, given, layout=None):
    values = check(kit, given)
    block = new_block(kit, name(kit, values), layout)
    canvas = block.canvas
    width, length = kit.nm("w", values["w"]), kit.nm("l", values["l"])
    row = order(values)
    top, bottom = connections(values, row)
    pitch = width + unit_space(kit, width)

    # Draw the bodies, all in one orientation, since the kit's heads differ between the two ends
    heads = [draw_unit(canvas, position * pitch, width, length) for position in range(len(row))]
    draw_implants(canvas, canvas.shapes("poly").bbox(), length)
    conductor = kit.local if kit.resistor_head == "slot" else "metal1"

    # Lift each used head to Metal2 and run a stub out to its net's Metal3 track
    landing = least_length(kit, "metal2", "metal3")
    track_space = kit.space("metal3", landing, 10**9)
    least = snap_up(-(-kit.area("metal3_area" if "metal3_area" in kit.rules else "metal_area") // landing), 2 * GRID_NM)
    tracks = {}
    for side, nets in (("bottom", bottom), ("top", top)):
        spans = {}
        for position, net in nets.items():
            centre = position * pitch + snap_down(width // 2)
            left, right = spans.get(net, (centre, centre))
            spans[net] = (min(left, centre), max(right, centre))
        rows = []
        for net, (left, right) in spans.items():
            half = snap_up(max(landing, least - (right - left)), 2 * GRID_NM) // 2
            rows.append((net, left - half, right + half))
        order_of = assign_tracks(rows, track_space)
        edge = max(head[1].top for head in heads) if side == "top" else min(head[0].bottom for head in heads)
        for net, left, right in rows:
            offset = kit.space("metal2") + order_of[net] * (landing + track_space)
            low = edge + offset if side == "top" else edge - offset - landing
            tracks[net] = box(left, low, right, low + landing)
            canvas.rect("metal3", tracks[net])
        for position, net in nets.items():
            head = heads[position][1 if side == "top" else 0]
            stack(canvas, head, conductor, "metal2")
            track = tracks[net]
            low, high = min(track.bottom, head.bottom), max(track.top, head.top)
            left, right = stub_span(kit, head, pitch, landing, high - low)
            canvas.rect("metal2", box(left, low, right, high))
            stack(canvas, box(max(left, track.left), track.bottom, min(right, track.right), track.top), "metal2", "metal3")

    # Tie the dummy heads to the ring on Metal1
    gap = clearance(kit)
    inner = canvas.bbox().enlarged(gap, gap)
    tie = ring.draw(canvas, "substrate", inner, kit.nm("tie_width", values["tie_width"]))
    dummies = [position for position, owner in enumerate(row) if owner is None]
    for position in dummies:
        for head in heads[position]:
            if conductor != "metal1":
                stack(canvas, head, conductor, "metal1")
            end = inner.left if position < len(row) // 2 else inner.right
            canvas.rect("metal1", box(min(end, head.left), head.bottom, max(end, head.right), head.top))

    # Label the group ends
    for group in range(len(values["units"])):
        for end in ("A", "B"):
            net = f"{end}{group + 1}"
            block.port(net, "metal3", tracks[net])
    block.port("B", "metal1", tie)

    # List every unit, dummies with both ends on B
    for position in range(len(row)):
        nets = [top.get(position, "B"), bottom.get(position, "B"), "B"]
        block.devices.append(kit.resistor_card(f"XR{position + 1}", nets, values["w"], values["l"]))
    block.values = values
    block.substrate = {"B"}
    return block


def clearance(kit):
    """The space from the row's implants and tracks to the inner edge of its substrate ring."""
    if kit.resistor_head == "contact_bar":
        return kit.rule("extblock_space_pplus") + kit.rule("pplus_enclose_ptap")
    return kit.rule("resistor_space_diff") - kit.rule("resistor_implant_enclose") + kit.rule("pplus_enclose_ptap")
