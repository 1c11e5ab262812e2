# LNA layout

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "lna"))

import cells  # noqa: E402
import schematics  # noqa: E402
from hebrix import kits  # noqa: E402
from hebrix.block import new_block, new_layout  # noqa: E402
from hebrix.draw import box, stack  # noqa: E402
from hebrix.primitives import ring  # noqa: E402

UM = 1000
GAP = 6 * UM
SPACE = 1 * UM
MARGIN = 2 * UM
ESCAPE = 3 * UM
COLUMN_GAP = 10 * ESCAPE
STEP = 250
PAD_SPACE = 300
JOG = 12 * UM
SPAN = 40 * UM
REACH = 40 * UM
TAPS = 4
RING_WIDTH = 1 * UM
RING_GAP = 4 * UM

# TopMetal1 spines of each supply, three across the rows
SPINE = 10 * UM

# Wire widths on Metal4 and Metal5 in nm, sized for the current at the worst corner; every other net takes DEFAULT_WIDTH
SUPPLIES = ("VSS", "VDD", "VDDB")

# Supply pins that carry the milliamperes of the signal path; every other supply pin takes DEFAULT_WIDTH
HEAVY = {("m2", "S"), ("m3", "S"), ("r1", "A1"), ("r2", "A1"), ("rb", "B1"), ("follower", "D"), ("sink", "S"), ("rsink", "A1"), ("rtop", "A1"), ("mp", "S")}

# Ports tapped at several places along their bus: the heavy ones and the signal path's
TAPPED = HEAVY | {("m1", "S"), ("m1", "D"), ("m2", "D"), ("m3", "D"), ("m4", "D"), ("m4", "S"), ("mp", "D"), ("follower", "S"), ("sink", "D"),
                  ("m1", "G"), ("m4", "G"), ("decap_vb1", "G"), ("decap_vb4", "G")}
# Pins where their ports are labelled, so that the bench's ground meets M2's source, its input M1's source and its
# supply the cascode's load; every other port is labelled on its lowest trunk
ANCHORS = {("m1", "S"), ("m2", "S"), ("r2", "A1"), ("sink", "S"), ("follower", "D")}
WIDTHS = {"VDD": 6 * UM, "VSS": 6 * UM, "VDDB": 6 * UM, "OUT": 4 * UM, "sum": 6 * UM, "IN": 1500, "d": 2 * UM, "vb1": 2 * UM, "vb4": 2 * UM, "gp": 2 * UM}
DEFAULT_WIDTH = 600

# Rows of each block from the bottom up, and the arrays in a column on either side. The decoupling of VB1 and VB4 sits
# beside M1 and M4, whose gates must be grounded at RF through a short wire, and each decoupling is mirrored so that
# its gate side bar faces the device's.
PLANS = {
    "lna": {
        "table": schematics.LNA,
        "rows": [
            ["decap_vb1", "m1", "rb", "r1", "m3", "mp", "m2"],
            ["rg2", "rg3", "decap_vb4", "m4", "r2", "rgp"],
            ["m1_replica", "rb_replica", "m2_replica", "m4_replica2", "m3_replica", "m4_replica3", "m4_bias", "rsum",
             "mp_replica", "mp_cascode", "vbp_follower"],
            ["ref_n1", "ref_n2", "rref", "start_pull", "start_sense", "n_vbp", "ref_p1", "ref_p2", "vbp_sink", "start_kick"],
            ["p_vb1", "p_vb2", "p_vb3", "p_vbp"],
            ["p_vb4", "decap_pb", "decap_yp"],
        ],
        "left": ["c3"],
        "right": ["c2", "cp"],
        "bridges": [("decap_vb1", "m1"), ("decap_vb4", "m4")],
    },
    "lna_buffer": {
        "table": schematics.BUFFER,
        "rows": [
            ["follower", "sink"],
            ["sink_replica", "rsink", "rtop", "rbottom", "rgate"],
            ["decap_vbf"],
        ],
        "left": [],
        "right": ["coupling"],
        "bridges": [],
    },
}


class LayoutError(Exception):
    pass


class ChannelFull(LayoutError):
    def __init__(self, index, message):
        super().__init__(message)
        self.index = index


def width(net):
    return WIDTHS.get(net, DEFAULT_WIDTH)


class Router:
    """Wires of each net on Metal4 and Metal5, kept a space apart from every other net's shapes on the same layer."""

    def __init__(self, top):
        self.top = top
        self.kit = top.kit
        self.taken = {layer: [] for layer in ("metal2", "metal3", "metal4", "metal5")}
        self.used = set()
        self.joints = []
        self.anchors = {}
        self.wide = {layer: [rule.nm for rule in self.kit.wide.get(layer, ())] for layer in self.taken}
        self.reach = {layer: max([self.kit.space(layer)] + [rule[2] for rule in self.wide[layer]]) for layer in self.taken}

    def blocked(self, layer, shape, net, space=SPACE):
        """Whether a shape comes within space of another net, or leaves a gap under the kit's space to its own net."""
        notch = self.kit.space(layer)
        near = shape.enlarged(notch, notch)
        reach = max(space, self.reach[layer])
        far = shape.enlarged(reach, reach)

        # Keep the wide-metal space where either line passes the rule's width over the run they share, counting the
        # shapes of its own net that it touches, since wires side by side merge into one wider line
        def breadth(part, owner):
            whole = part
            for other, other_net in self.taken[layer]:
                if other_net == owner and other.touches(part):
                    whole = whole + other
            return min(whole.width(), whole.height())

        def apart(taken, other):
            run = max(min(shape.right, taken.right) - max(shape.left, taken.left), min(shape.top, taken.top) - max(shape.bottom, taken.bottom))
            wide = max(breadth(shape, net), breadth(taken, other)) if self.wide[layer] and run > min(length for _, length, _ in self.wide[layer]) else 0
            gap = max([space] + [wide_space for least, length, wide_space in self.wide[layer] if wide > least and run > length])
            return shape.enlarged(gap, gap).overlaps(taken)
        return any((far.overlaps(taken) and apart(taken, other)) if other != net else near.overlaps(taken) and not shape.touches(taken)
                   for taken, other in self.taken[layer])

    def claim(self, layer, shape, net):
        self.taken[layer].append((shape, net))

    def draw(self, layer, shape, net):
        self.top.canvas.rect(layer, shape)
        self.claim(layer, shape, net)


def obstacles(router, block, trans, nets):
    """Claim the shapes of a placed cell on the routing layers, those of a port for its net and the rest for none."""
    layout = block.layout
    for layer in router.taken:
        index = layout.find_layer(*router.kit.layer(layer))
        if index is None:
            continue
        ports = [(nets[port], shape) for port, (metal, shape) in block.shapes.items() if metal == layer]
        for polygon in db.Region(block.cell.begin_shapes_rec(index)).merged().each():
            owner = next((net for net, shape in ports if polygon.bbox().overlaps(shape) or polygon.bbox().contains(shape.center())), None)
            router.claim(layer, polygon.bbox().transformed(trans), owner)


def access(block, port, trans, net):
    """The candidate pads of a port other than a gate, best first."""
    metal, shape = block.shapes[port]
    shape = shape.transformed(trans)
    wide = width(net)
    found = []
    if metal == "metal2":
        # Step along a source or drain bus
        size = min(wide, shape.width())
        middle = (shape.left + shape.right - size) // 2
        for x in sorted(range(shape.left, shape.right - size + 1, STEP), key=lambda x: abs(x - middle)):
            found.append(box(x, shape.bottom, x + size, shape.top))
    elif metal == "metal1":
        # Step along the bottom bar of a tie ring, which carries no current to speak of
        size = min(UM, shape.width() // 2)
        extent = block.cell.bbox().transformed(trans)
        opposite = box(shape.left, extent.top - shape.height(), shape.right, extent.top) if shape.bottom - extent.bottom < extent.top - shape.top \
            else box(shape.left, extent.bottom, shape.right, extent.bottom + shape.height())
        for bar in (shape, opposite):
            for x in range(bar.left, bar.right - size + 1, STEP):
                found.append(box(x, bar.bottom, x + size, bar.top))

        # Add the side bars, whose wires run beside the cell
        thick = shape.height()
        for side in (box(extent.right - thick, extent.bottom + thick, extent.right, extent.top - thick),
                     box(extent.left, extent.bottom + thick, extent.left + thick, extent.top - thick)):
            for y in range(side.bottom, side.top - UM + 1, STEP):
                found.append(box(side.left, y, side.right, y + UM))
        if not found:
            raise LayoutError(f"{block.name}: its tie ring is too short to reach")
    elif metal in ("metal3", "metal4"):
        found.append(shape)
    else:
        raise LayoutError(f"{block.name}: port {port} is on {metal}, which the router does not reach")
    return found


def gate_bar(kit, block, trans):
    """The side bar that joins both gate straps, the height of the device, on whichever side a mirror left it."""
    metal, strap = block.shapes["G"]
    strap = strap.transformed(trans)
    layout = block.layout
    index = layout.find_layer(*kit.layer("metal1"))
    region = db.Region(block.cell.begin_shapes_rec(index)).merged().transformed(trans)
    bus = block.shapes["S"][1].transformed(trans)
    space = kit.space("metal2")
    bars = []
    for side in (box(strap.left, strap.bottom - 100 * UM, strap.left + strap.height(), strap.top),
                 box(strap.right - strap.height(), strap.bottom - 100 * UM, strap.right, strap.top)):
        bars += [polygon.bbox() for polygon in (region & db.Region(side)).merged().each()
                 if polygon.bbox().right <= bus.left - space or polygon.bbox().left >= bus.right + space]
    tall = max(bars, key=lambda shape: shape.height(), default=None)
    if tall is None or tall.height() < UM:
        raise LayoutError(f"{block.name}: no gate side bar to reach; draw its MOS with gate = \"both\"")
    return tall


def bar_pads(bar, low=None, high=None):
    """Pads a micron tall along a gate side bar, from the middle out, since a longer Metal2 pad beside the strips would
    need the wide-metal space."""
    low, high = bar.bottom if low is None else low, bar.top if high is None else high
    middle = (low + high) // 2
    pads = [box(bar.left, y, bar.right, y + UM) for y in range(low + UM // 2, high - 3 * UM // 2 + 1, 3 * UM // 2)]
    return sorted(pads, key=lambda pad: abs(pad.center().y - middle))


def gate_pad(kit, block, trans):
    """The pads on the side bar of a gate strap."""
    tall = gate_bar(kit, block, trans)
    middle = (tall.bottom + tall.top) // 2
    return bar_pads(tall) or [box(tall.left, middle - UM // 2, tall.right, middle + UM // 2)]


def bridge(top, router, kit, placed, nets, left, right):
    """Join the gate side bars of two cells of a row, the left one mirrored so that the bars face each other across the
    gap, by Metal2 bridges where both bars run; a gate then meets its decoupling through two cut levels instead of six."""
    cells = {role: (cell, trans) for role, cell, trans in placed}
    bars = [gate_bar(kit, *cells[role]) for role in (left, right)]
    low, high = max(bar.bottom for bar in bars), min(bar.top for bar in bars)
    start, end = min(bar.left for bar in bars), max(bar.right for bar in bars)
    pads = sorted(bar_pads(bars[0], low, high), key=lambda pad: pad.bottom)
    if not pads:
        raise LayoutError(f"{left} and {right}: their gate bars share no micron of height to bridge")
    net = nets[left]["G"]
    strips = [box(start, pad.bottom, end, pad.top) for pad in pads]
    for pad, strip in zip(pads, strips):
        for bar in bars:
            stack(top.canvas, box(bar.left, pad.bottom, bar.right, pad.top), "metal1", "metal2")
        router.draw("metal2", strip, net)
    return pads[0].bottom, pads[-1].top, strips


def cut_off(placed, role, pads, channel):
    """Whether a trunk in a channel across the pads would pass through a placed cell other than the role's."""
    span = box(min(pad.left for pad in pads), channel[0], max(pad.right for pad in pads), channel[1])
    return any(span.overlaps(cell.cell.bbox().transformed(trans)) for other, cell, trans in placed if other != role)


def escape(router, block, port, trans, net, extra=0, target=None):
    """A Metal4 wire from a capacitor array's port out of the side it is nearest; returns the pad at its end."""
    _, shape = block.shapes[port]
    shape = shape.transformed(trans)
    bbox = block.cell.bbox().transformed(trans)
    middle = (shape.left + shape.right) // 2
    wide = DEFAULT_WIDTH
    heights = range(shape.top - wide, shape.bottom - wide, -STEP)
    for y in sorted(heights, key=lambda y: abs(y - target)) if target is not None else heights:
        if middle - bbox.left < bbox.right - middle:
            wire = box(bbox.left - ESCAPE - extra - wide, y, middle, y + wide)
            pad = box(wire.left, wire.bottom, wire.left + wide, wire.top)
        else:
            wire = box(middle, y, bbox.right + ESCAPE + extra + wide, y + wide)
            pad = box(wire.right - wide, wire.bottom, wire.right, wire.top)
        if not router.blocked("metal4", wire, net, PAD_SPACE):
            router.draw("metal4", wire, net)
            return pad
    raise LayoutError(f"{block.name}: no way out of the array for {port}")


def connect(top, router, kit, net, metal, pad, trunk, wide, avoid=None, keep=()):
    """Stack a pad up to Metal4 and run a wire from it to a trunk, straight up or down or after a short jog sideways,
    where nothing of another net is in the way and each port in keep is left a free pad; the trunk is stretched to meet
    the wire."""
    centre, middle = (pad.left + pad.right) // 2, (pad.bottom + pad.top) // 2
    layers = kit.metals[kit.metals.index(metal) + 1:kit.metals.index("metal4")] if metal != "metal4" else []
    if any(router.blocked(layer, pad, net, kit.space(layer)) for layer in layers):
        return False
    inside = lambda shift: avoid is not None and avoid.left - PAD_SPACE < centre + shift + wide // 2 and centre + shift - wide // 2 < avoid.right + PAD_SPACE
    shifts = sorted(range(-JOG, JOG + 1, UM), key=lambda shift: (inside(shift), abs(shift)))
    for shift in shifts:
        x = centre + shift
        wire = box(x - wide // 2, min(middle, trunk.bottom), x + wide // 2, max(middle, trunk.top))
        half = min(wide, pad.height()) // 2
        jog = box(min(centre, x) - wide // 2, middle - half, max(centre, x) + wide // 2, middle + half) if shift else pad
        stretched = box(min(trunk.left, wire.left), trunk.bottom, max(trunk.right, wire.right), trunk.top)
        if any(router.blocked("metal4", shape, net, PAD_SPACE) for shape in (wire, jog, pad)):
            continue
        if stretched != trunk and router.blocked("metal5", stretched, net):
            continue
        if covers(router, (wire, jog, pad), keep):
            continue
        if metal != "metal4":
            stack(top.canvas, pad, metal, "metal4")
            for layer in layers:
                router.claim(layer, pad, net)
        router.claim("metal4", pad, net)
        router.draw("metal4", wire, net)
        if shift:
            router.draw("metal4", jog, net)
        if stretched != trunk:
            router.draw("metal5", stretched, net)
        router.used.add((net, trunk.bottom, trunk.top))
        crossing(top, router, net, box(wire.left, trunk.bottom, wire.right, trunk.top))
        return True
    return False


def covers(router, shapes, keep):
    """Whether new shapes would take the last free pad of a port in keep, given as (net, pads, wire width); a pad is free
    where it and the start of its wire across the pad's middle keep the pad space from every other net."""
    near = lambda parts, others: any(part.enlarged(PAD_SPACE, PAD_SPACE).overlaps(other) for part in parts for other in others)
    for net, found, wide in keep:
        starts = [(pad, box((pad.left + pad.right) // 2 - wide // 2, (pad.bottom + pad.top) // 2,
                            (pad.left + pad.right) // 2 + wide // 2, (pad.bottom + pad.top) // 2)) for pad in found]
        if not any(near(start, shapes) for start in starts):
            continue
        taken = [shape for shape, other in router.taken["metal4"] if other != net]
        if all(near(start, shapes) or near(start, taken) for start in starts):
            return True
    return False


def crossing(top, router, net, shape):
    """Join Metal4 to Metal5 over shape, unless a joint of the same net already overlaps it, whose cuts would merge."""
    space = router.kit.space("metal4")
    if any(other == net and shape.enlarged(space, space).overlaps(taken) for taken, other in router.joints):
        return
    stack(top.canvas, shape, "metal4", "metal5")
    router.joints.append((shape, net))


def open_trunk(top, router, kit, net, metal, found, channels, trunks, wide, keep=()):
    """Lay a new trunk of a net in the channel nearest a pad, and join the pad to it."""
    middle = (found[0].bottom + found[0].top) // 2
    for low, high in sorted(channels, key=lambda channel: min(abs(channel[0] - middle), abs(channel[1] - middle))):
        for pad in found:
            for y in range(low + MARGIN, high - MARGIN - wide + 1, STEP):
                trunk = box(pad.left - wide, y, pad.right + wide, y + wide)
                if router.blocked("metal5", trunk, net):
                    continue
                if connect(top, router, kit, net, metal, pad, trunk, wide, keep=keep):
                    router.draw("metal5", trunk, net)
                    trunks[net].append(trunk)
                    return True
                break
    return False


def report(router, net, pad, trunk, wide):
    """What stands in the way of one wire, for the error message."""
    centre = (pad.left + pad.right) // 2
    wire = box(centre - wide // 2, min(pad.bottom, trunk.bottom), centre + wide // 2, max(pad.top, trunk.top))
    found = [(layer, str(shape), other) for layer, grown in (("metal4", wire.enlarged(PAD_SPACE, PAD_SPACE)),)
             for shape, other in router.taken[layer] if other != net and grown.overlaps(shape)]
    return f"the wire {wire} meets {found[:4]}"


def riser(top, router, net, lower, upper, wide):
    """A Metal4 wire from one trunk to the next of the same net, where both trunks overlap or can be stretched to."""
    low, high = min(lower.left, upper.left), max(lower.right, upper.right)
    middle = (low + high) // 2
    for x in sorted(range(low - REACH, high + REACH - wide + 1, STEP), key=lambda x: abs(x - middle)):
        wire = box(x, lower.bottom, x + wide, upper.top)
        if router.blocked("metal4", wire, net, PAD_SPACE):
            continue
        stretched = [box(min(trunk.left, x), trunk.bottom, max(trunk.right, x + wide), trunk.top) for trunk in (lower, upper)]
        if any(router.blocked("metal5", shape, net) for shape in stretched):
            continue
        for shape in stretched:
            router.draw("metal5", shape, net)
        router.draw("metal4", wire, net)
        for trunk in (lower, upper):
            crossing(top, router, net, box(wire.left, trunk.bottom, wire.right, trunk.top))
        return True
    return False


def place(top, plan, role_cells, router, by_role, heights):
    """Place the mirrored left column, the rows from the bottom up and the right column; returns the placed (role, cell, trans)."""
    channel = heights[0]
    placed, channels = [], [(0, channel)]
    mirrored = {left for left, _ in plan["bridges"]}

    # Mirror the left column about its own left edge, so that its ports face the rows
    x = 0
    for role in plan["left"]:
        extent = role_cells[role].cell.bbox()
        placed.append((role, role_cells[role], db.Trans(db.Trans.M90, x + extent.right, heights[0] - extent.bottom)))
        x += extent.width() + COLUMN_GAP
    start = x

    # Fill the rows
    y, right = channel, start
    for number, row in enumerate(plan["rows"], start=1):
        channel = heights[number]
        x, tall = start, 0
        for role in row:
            extent = role_cells[role].cell.bbox()
            if role in mirrored:
                placed.append((role, role_cells[role], db.Trans(db.Trans.M90, x + extent.right, y - extent.bottom)))
            else:
                placed.append((role, role_cells[role], db.Trans(x - extent.left, y - extent.bottom)))
            x += extent.width() + GAP
            tall = max(tall, extent.height())
        right = max(right, x)
        channels.append((y + tall, y + tall + channel))
        y += tall + channel

    # Put the right column beside the widest row
    x = right + COLUMN_GAP - GAP
    for role in plan["right"]:
        extent = role_cells[role].cell.bbox()
        placed.append((role, role_cells[role], db.Trans(x - extent.left, heights[0] - extent.bottom)))
        x += extent.width() + COLUMN_GAP
    for role, cell, trans in placed:
        top.cell.insert(db.CellInstArray(cell.cell.cell_index(), trans))
        obstacles(router, cell, trans, by_role[role])
    return placed, channels, (start - 3 * ESCAPE, right - GAP + 3 * ESCAPE)


def route(kit, block_name, role_cells):
    """Place and route a block, widening a channel and starting again whenever one runs out of room."""
    heights = [16 * UM] * (len(PLANS[block_name]["rows"]) + 1)
    for _ in range(40):
        try:
            return attempt(kit, block_name, role_cells, heights)
        except ChannelFull as full:
            heights[full.index] += 4 * UM
            layout = next(iter(role_cells.values())).layout
            layout.delete_cell(layout.cell(block_name).cell_index())
    raise LayoutError(f"{block_name}: the channels grew to {[height / UM for height in heights]} um and still ran out of room")


def attempt(kit, block_name, role_cells, heights):
    plan = PLANS[block_name]
    layout = next(iter(role_cells.values())).layout
    top = new_block(kit, block_name, layout)
    router = Router(top)
    by_role = {role: nets for _, role, nets in plan["table"]["cells"]}
    placed, channels, core = place(top, plan, role_cells, router, by_role, heights)
    bridged = {}
    for left, right in plan["bridges"]:
        bridged[left] = bridged[right] = bridge(top, router, kit, placed, by_role, left, right)

    # Collect the pads of every port
    pins, unbridged = {}, []
    for role, cell, trans in placed:
        for port in cell.ports:
            net = by_role[role][port]
            metal = cell.shapes[port][0]
            if metal == "metal1" and port == "G":
                found = gate_pad(kit, cell, trans)
            else:
                found = access(cell, port, trans, net)

            # Keep the gate pads of a bridged bar clear of its bridges; a gate with none left is joined by them alone
            if port == "G" and role in bridged:
                low, high, strips = bridged[role]
                clear = [pad for pad in found if pad.bottom >= high + UM or pad.top <= low - UM]
                if not clear:
                    unbridged.append((net, (role, port, "metal2", strips)))
                    continue
                found = clear
            pins.setdefault(net, []).append((role, port, metal, found))

    # Reach a bridged pair by its bridges where neither cell has a gate pad clear of them
    for net, entry in unbridged:
        partner = next(other for pair in plan["bridges"] for other in pair if entry[0] in pair and other != entry[0])
        if not any(role == partner for role, *_ in pins.get(net, [])):
            pins.setdefault(net, []).append(entry)

    # Lay a trunk of each supply in every channel, across the whole block where no array is in the way, and join them
    # by TopMetal1 spines at both sides of the rows, which cross the arrays' escapes on Metal4 without touching them
    everything = top.cell.bbox()
    trunks, spines = {}, []
    for offset, net in enumerate(net for net in SUPPLIES if net in pins):
        wide = width(net)
        trunks[net] = []
        for low, high in channels:
            spans = [(everything.left - 2 * ESCAPE, everything.right + 2 * ESCAPE), core]
            found = next((trunk for left, right in spans for y in range(low + MARGIN, high - MARGIN - wide + 1, STEP)
                          for trunk in [box(left, y, right, y + wide)] if not router.blocked("metal5", trunk, net)), None)
            if found is None:
                raise ChannelFull(channels.index((low, high)), f"{block_name}: channel {low / UM:g} to {high / UM:g} um has no room for {net}")
            trunks[net].append(found)
            router.draw("metal5", found, net)
        middle, before = (core[0] + core[1]) // 2, len(spines)
        for x in (core[0] + SPINE + offset * 2 * SPINE, middle + (2 * offset - 1) * SPINE, core[1] - SPINE - offset * 2 * SPINE):
            spine = box(x - SPINE // 2, trunks[net][0].bottom, x + SPINE // 2, trunks[net][-1].top)
            if any(spine.enlarged(2 * SPACE, 0).overlaps(other) for other in spines) or spine.left < core[0] or spine.right > core[1]:
                continue
            spines.append(spine)
            top.canvas.rect("topmetal1", spine)
            for trunk in trunks[net]:
                stack(top.canvas, box(spine.left, trunk.bottom, spine.right, trunk.top), "metal5", "topmetal1")
        if len(spines) == before:
            raise LayoutError(f"{block_name}: no TopMetal1 spine of {net} fits between the arrays")

    # Lead each port of a capacitor array out of its side towards the channel nearest the array's ports; the port whose
    # wire the others would cross runs furthest out
    for role, cell, trans in placed:
        ports = [port for port in cell.ports if cell.shapes[port][0] == "metal4"]
        if not ports:
            continue
        middle = sum(cell.shapes[port][1].transformed(trans).top for port in ports) // len(ports)
        low, high = min(channels, key=lambda channel: min(abs(channel[0] - middle), abs(channel[1] - middle)))
        upward = low > middle
        ordered = sorted(ports, key=lambda port: cell.shapes[port][1].transformed(trans).top, reverse=upward)
        for rank, port in enumerate(ordered):
            net = by_role[role][port]
            others = sorted((found[0].bottom + found[0].top) // 2 for entry_role, _, metal, found in pins[net] if metal != "metal4")
            target = others[len(others) // 2] if others else None

            # Aim low where another array stands between the array and the other pins, whose trunk then runs under the arrays
            if target is not None:
                shape, extent = cell.shapes[port][1].transformed(trans), cell.cell.bbox().transformed(trans)
                edge = extent.left if shape.center().x - extent.left < extent.right - shape.center().x else extent.right
                pads = [found[0] for _, _, metal, found in pins[net] if metal != "metal4"] + [box(edge, target, edge + 1, target + 1)]
                if cut_off(placed, role, pads, min(channels, key=lambda channel: min(abs(channel[0] - target), abs(channel[1] - target)))):
                    target = channels[0][1]
            pad = escape(router, cell, port, trans, net, rank * (DEFAULT_WIDTH + 2 * SPACE), target)
            entries = pins[net]
            index = next(index for index, entry in enumerate(entries) if entry[:2] == (role, port))
            entries[index] = (role, port, "metal4", [pad])

    # Give each signal a trunk in each channel next to its pins
    def nearest(pad):
        middle = (pad.bottom + pad.top) // 2
        return sorted(range(len(channels)), key=lambda index: min(abs(channels[index][0] - middle), abs(channels[index][1] - middle)))

    for net in sorted(set(pins) - set(SUPPLIES), key=lambda net: (-width(net), net)):
        wide = width(net)
        # Keep one trunk where every pin is near one channel, and split the net by channel only where it spans rows
        # An array's escape runs down the free column beside it, so only the other pins decide
        middles = [(entry[3][0].bottom + entry[3][0].top) // 2 for entry in pins[net] if entry[2] != "metal4"] \
            or [(entry[3][0].bottom + entry[3][0].top) // 2 for entry in pins[net]]
        reach = lambda index: max(min(abs(channels[index][0] - y), abs(channels[index][1] - y)) for y in middles)
        best = min(range(len(channels)), key=reach)
        groups = {}
        if reach(best) <= SPAN:
            groups[best] = list(pins[net])
        else:
            for entry in pins[net]:
                groups.setdefault(nearest(entry[3][0])[0], []).append(entry)

        # Move an array's escape that another array cuts off from its channel to the channel under the arrays
        for index in sorted(groups):
            for entry in [entry for entry in groups[index] if index and entry[2] == "metal4"]:
                if cut_off(placed, entry[0], [other[3][0] for other in groups[index]], channels[index]):
                    groups[index].remove(entry)
                    groups.setdefault(0, []).append(entry)
        groups = {index: entries for index, entries in groups.items() if entries}
        trunks[net] = []
        for index, entries in sorted(groups.items()):
            low, high = channels[index]
            xs = [x for _, _, _, found in entries for pad in found for x in (pad.left, pad.right)]
            left, right = min(xs) - wide, max(xs) + wide
            trunk = next((trunk for y in range(low + MARGIN, high - MARGIN - wide + 1, STEP)
                          for trunk in [box(left, y, right, y + wide)] if not router.blocked("metal5", trunk, net)), None)
            if trunk is None:
                raise ChannelFull(index, f"{block_name}: channel {low / UM:g} to {high / UM:g} um has no room for the trunk of {net}")
            trunks[net].append(trunk)
            router.claim("metal5", trunk, net)

    # Drop from each pad up to Metal4 and run a Metal4 wire to the nearest trunk, signals first
    rank = lambda item: (0 if item[1][:2] in HEAVY else 2 if item[0] in SUPPLIES else 1, len(item[1][3]))
    order = sorted(((net, entry) for net, entries in pins.items() for entry in entries), key=rank)
    routed = set()
    for net, (role, port, metal, found) in order:
        wide = width(net)

        # Leave a free pad for each port of the cell still to come, since a wire across a small cell can cover them all
        keep = [(other, entry[3], DEFAULT_WIDTH if other in SUPPLIES else width(other)) for other, entries in pins.items() if other != net
                for entry in entries if entry[0] == role and entry[:2] not in routed]
        routed.add((role, port))
        centre_y = (found[0].bottom + found[0].top) // 2
        cell_middle = next(cell.cell.bbox().transformed(trans).center().y for placed_role, cell, trans in placed if placed_role == role)
        outward = lambda trunk: (trunk.center().y > cell_middle) != (centre_y > cell_middle)
        tried = [(pad, trunk) for trunk in sorted(trunks[net], key=lambda trunk: (outward(trunk), abs(trunk.center().y - centre_y))) for pad in found]
        sized = lambda pad: min(wide, pad.width()) if (role, port) in HEAVY else DEFAULT_WIDTH if net in SUPPLIES else wide
        # Lead a gate out beside its cell first, clear of the buses and the ring that the other ports take
        extent = next(cell.cell.bbox().transformed(trans) for placed_role, cell, trans in placed if placed_role == role)
        joined = next(((pad, trunk) for pad, trunk in tried if connect(top, router, kit, net, metal, pad, trunk, sized(pad),
                                                                         extent if port == "G" else None, keep)), None)
        if joined is not None:
            if (role, port) in ANCHORS:
                router.anchors[net] = joined
            # Tap a heavy bus at several places, so that its current spreads over several wires and stacks
            taps = [joined[0]]
            for pad, trunk in tried:
                apart = (lambda tap: abs(pad.center().x - tap.center().x) >= pad.width() + 2 * UM) if port != "G" \
                    else (lambda tap: abs(pad.center().y - tap.center().y) >= UM)
                if (role, port) in TAPPED and len(taps) < TAPS and all(apart(tap) for tap in taps):
                    if connect(top, router, kit, net, metal, pad, trunk, sized(pad), keep=keep):
                        taps.append(pad)
            continue

        # Open a trunk of the net in another channel near the pad, which a riser joins to the rest later
        if net not in SUPPLIES and open_trunk(top, router, kit, net, metal, found, channels, trunks, wide, keep):
            continue
        raise LayoutError(f"{block_name}: no free way from {port} of {role} to a trunk of {net}; "
                          f"{report(router, net, *tried[len(found) // 2], wide)}")

    # Draw the trunks that a pad reached, drop the others, and join those of each signal by risers on Metal4
    for net in sorted(set(trunks) - set(SUPPLIES)):
        wide = width(net)
        unused = [trunk for trunk in trunks[net] if (net, trunk.bottom, trunk.top) not in router.used]
        router.taken["metal5"] = [(shape, owner) for shape, owner in router.taken["metal5"] if not (owner == net and shape in unused)]
        trunks[net] = sorted((trunk for trunk in trunks[net] if trunk not in unused), key=lambda trunk: trunk.bottom)
        for trunk in trunks[net]:
            top.canvas.rect("metal5", trunk)
        for lower, upper in zip(trunks[net], trunks[net][1:]):
            if not riser(top, router, net, lower, upper, wide):
                raise LayoutError(f"{block_name}: no free riser joins the trunks of {net} at {lower} and {upper}")
    # Close a substrate ring around the whole block and tie it to the lowest VSS trunk
    tie = ring.draw(top.canvas, "substrate", top.cell.bbox().enlarged(RING_GAP, RING_GAP), RING_WIDTH)
    lowest = min(trunks["VSS"], key=lambda trunk: trunk.bottom)
    pads = [box(x, tie.bottom, x + UM, tie.top) for x in range(lowest.left + UM, lowest.right - UM, 10 * UM)]
    if not any(connect(top, router, kit, "VSS", "metal1", pad, lowest, DEFAULT_WIDTH) for pad in pads):
        raise LayoutError(f"{block_name}: no free way from the substrate ring to VSS")

    # Label the ports on their trunks where their anchors join, or else on their lowest trunks
    for port, _ in plan["table"]["ports"]:
        if port in router.anchors:
            pad, trunk = router.anchors[port]
            x = pad.center().x
            top.port(port, "metal5", box(max(trunk.left, x - 5 * UM), trunk.bottom, min(trunk.right, x + 5 * UM), trunk.top))
        else:
            top.port(port, "metal5", min(trunks[port], key=lambda trunk: trunk.bottom))
    top.ports = [port for port, _ in plan["table"]["ports"]]
    top.substrate = {"VSS"}
    return top, router, placed, channels, trunks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/layout.py")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--params", default=str(cells.PARAMS))
    arguments = parser.parse_args(argv)
    kit = kits.load(cells.KIT)
    layout = new_layout()
    drawn = cells.draw(kit, layout, arguments.params)
    folder = Path(arguments.out) / "lna" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for block_name in PLANS:
        role_cells = {role: cell for block, role, cell in drawn if block == block_name}
        try:
            top, *_ = route(kit, block_name, role_cells)
        except LayoutError as error:
            print(f"lna/layout.py: {error}", file=sys.stderr)
            return 1
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell.cell_index())
        layout.write(str(folder / f"{block_name}.gds"), options)
        print(f"wrote {folder / f'{block_name}.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
