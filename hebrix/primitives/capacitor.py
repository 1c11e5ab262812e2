# MIM capacitor array

import dataclasses
import math

import klayout.db as db

from ..block import new_block
from ..draw import GRID_NM, Canvas, box, cut_boxes, least_length, least_width, snap_down, snap_up, stack
from ..params import Field, parse, tag
from . import ring

GROUPS = 4
UNITS = 16
DUMMY = "B"
SIDES = ("left", "right", "bottom", "top")

# Turn an array drawn with its trunks on the left so that they face the named side
TURNS = {"left": db.Trans.R0, "right": db.Trans.M90, "bottom": db.Trans.R90, "top": db.Trans.R270}

FIELDS = {
    "w": Field(float),
    "l": Field(float),
    "units": Field(list),
    "dummy_tie": Field(str, "substrate", ("substrate", "bot")),
    "tie_width": Field(float, 0.5),
    "dummies": Field(str, "ring", ("ring", "none")),
    "side": Field(str, "left", SIDES),
    "tie": Field(str, "ring", ("ring", "none")),
    "line": Field(float, 0.0),
}


@dataclasses.dataclass(frozen=True)
class Stack:
    """The layers of one kit's MIM unit and its wiring, and the rules that space them."""

    dielectric: str
    bottom: str
    top: str
    upright: str
    across: str
    enclose: str
    dielectric_space: str
    plate_space: str = ""
    top_space_dielectric: str = ""
    metal_space_dielectric: str = ""
    total_area: str = ""


# Run the unit straps upright on the metal just below the bottom plate and the tracks across on the one below that
STACKS = {
    "sg13g2": Stack("mim", "metal5", "topmetal1", "metal4", "metal3", "metal5_enclose_mim", "mim_space",
                    top_space_dielectric="topmetal1_space_mim", total_area="mim_total_area"),
    "sky130a": Stack("capm", "metal3", "metal4", "metal2", "metal1", "metal3_enclose_capm", "capm_space",
                     plate_space="capm_space_plate", metal_space_dielectric="capm_space_metal3"),
}


def check(kit, given):
    values = parse("capacitor", given, FIELDS)
    if kit.name not in STACKS or kit.capacitor_card is None:
        raise ValueError(f"capacitor: no MIM capacitor is set up for {kit.name}")
    for name in ("w", "l", "tie_width"):
        kit.nm(name, values[name])
    kit.check("w", values["w"], "capacitor_w")
    kit.check("l", values["l"], "capacitor_l")
    kit.check("tie_width", values["tie_width"], "ring_width")

    # Check the groups
    units = values["units"]
    if not all(isinstance(count, int) and not isinstance(count, bool) for count in units):
        raise ValueError(f"units = {units!r} is not a list of whole unit counts")
    if not 1 <= len(units) <= GROUPS:
        raise ValueError(f"units = {units} asks for {len(units)} groups, outside 1 to {GROUPS} (Hebrix's generator)")
    for count in units:
        if not 1 <= count <= UNITS:
            raise ValueError(f"units = {units} asks for {count} units in a group, outside 1 to {UNITS} (Hebrix's generator)")
    check_coupling(values)
    if values["line"]:
        line, least = kit.nm("line", values["line"]), least_line(kit)
        if line < least or line % (2 * GRID_NM):
            raise ValueError(f"line = {values['line']:g} um is not a multiple of {2 * GRID_NM / 1000:g} um at or above the "
                             f"{least / 1000:g} um that the unit's stacks need on {kit.name}")
        widest, across = widest_line(kit, values), landing_side(values)
        if line > widest:
            layers = STACKS[kit.name]
            raise ValueError(f"line = {values['line']:g} um is over the {widest / 1000:g} um whose two landings fit side by side "
                             f"under a unit of {across} = {values[across]:g} um on {kit.name} ({kit.rules[layers.enclose].source} "
                             f"on both sides, with the {layers.upright} and {layers.bottom} space between)")
    odd = [str(group) for group, count in enumerate(units, 1) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"units = {units} has an odd count in groups {', '.join(odd)}, and only one group can take the centre unit")

    # Refuse an array whose dielectric, dummies included, passes the kit's total MIM area.
    # The rule is a maximum, so an area equal to it passes, as it does in the kit's deck.
    rule = STACKS[kit.name].total_area
    area = dielectric_area(kit, values)
    if rule and area > kit.area(rule):
        dummies = " with its dummies" if values["dummies"] == "ring" else ""
        raise ValueError(f"units = {units} of {values['w']:g} x {values['l']:g} um draws {square_um(area)} um² of MIM{dummies}, "
                         f"over {square_um(kit.area(rule))} um² on {kit.name} ({kit.rules[rule].source})")
    return values


def check_coupling(values):
    """Refuse what an array without dummies can't draw, and options that only such an array takes."""
    units = values["units"]
    if values["dummies"] == "none":
        if len(units) != 1:
            raise ValueError(f"units = {units} asks for {len(units)} groups, and an array without dummies takes one group only")
        if values["dummy_tie"] != FIELDS["dummy_tie"].default:
            raise ValueError(f"dummy_tie = {values['dummy_tie']!r} ties dummies, and dummies = 'none' draws none")
        if values["tie"] == "none" and values["tie_width"] != FIELDS["tie_width"].default:
            raise ValueError(f"tie_width = {values['tie_width']:g} sizes the tie ring, and tie = 'none' draws none")
        return
    for key in ("side", "tie", "line"):
        if values[key] != FIELDS[key].default:
            raise ValueError(f"{key} = {values[key]!r} needs dummies = 'none'; the ring of dummies brings its ports out on "
                             f"the left at the least line width and ties them to the ring")


def dielectric_area(kit, values):
    """The dielectric area of the array in nm², every unit of a ring of dummies included."""
    count = len(arrangement(values["units"])) ** 2 if values["dummies"] == "ring" else values["units"][0]
    return count * kit.nm("w", values["w"]) * kit.nm("l", values["l"])


def square_um(area):
    return f"{area / 10**6:.6f}".rstrip("0").rstrip(".")


def name(kit, values):
    text = f"{kit.short}_cap_w{tag(values['w'])}_l{tag(values['l'])}_u{'x'.join(map(str, values['units']))}"
    if values["dummy_tie"] != FIELDS["dummy_tie"].default:
        text += f"_d{values['dummy_tie']}"
    if values["dummies"] == "none":
        text += f"_d0_{values['side']}" + ("_notie" if values["tie"] == "none" else "")
    if values["tie_width"] != FIELDS["tie_width"].default:
        text += f"_t{tag(values['tie_width'])}"
    if values["line"] != FIELDS["line"].default:
        text += f"_line{tag(values['line'])}"
    return text


def placement(units):
    """The group of each unit of the core, by row and column, None for a dummy; each group keeps its centroid at the centre."""
    total = sum(units)
    size = 1
    while size * size < total:
        size += 2
    middle = size // 2
    core = [[None] * size for _ in range(size)]

    # Pair each position with its mirror through the centre, innermost first
    def key(position):
        row, column = position[0] - middle, position[1] - middle
        return row * row + column * column, math.atan2(row, column) % (2 * math.pi)

    pairs, seen = [], {(middle, middle)}
    for position in sorted(((row, column) for row in range(size) for column in range(size)), key=key):
        if position in seen:
            continue
        mirror = (2 * middle - position[0], 2 * middle - position[1])
        seen.update((position, mirror))
        pairs.append((position, mirror))

    # Give the centre to the odd group and deal the pairs out, each to the group with the largest share still to place
    for group, count in enumerate(units, 1):
        if count % 2:
            core[middle][middle] = group
    wanted = {group: count // 2 for group, count in enumerate(units, 1)}
    placed = dict.fromkeys(wanted, 0)
    for position, mirror in pairs[:sum(wanted.values())]:
        group = max((group for group in wanted if placed[group] < wanted[group]),
                    key=lambda group: ((wanted[group] - placed[group]) / wanted[group], -group))
        placed[group] += 1
        for row, column in (position, mirror):
            core[row][column] = group
    return core


def arrangement(units):
    """The core in a ring of dummies."""
    core = placement(units)
    size = len(core) + 2
    return [[None] * size] + [[None, *row, None] for row in core] + [[None] * size]


def compact(count):
    """The rows of a one-group array without dummies, as near square as the count allows; the top row may end short."""
    columns = math.isqrt(count - 1) + 1
    rows = -(-count // columns)
    return [[1 if row * columns + column < count else None for column in range(columns)] for row in range(rows)]


def least_area(kit, layer):
    return kit.area(f"{layer}_area" if f"{layer}_area" in kit.rules else "metal_area")


@dataclasses.dataclass
class Unit:
    """One unit and its drop into the channel below it; y from the dielectric's bottom edge, in nm."""

    dielectric: db.Box
    bottom: db.Region
    top: db.Region
    pad: db.Box
    pad_cut: db.Box
    top_landing: db.Box
    bottom_landing: db.Box
    line: int
    pitch: int
    row_pitch: int
    slots: list
    upright: tuple


def slot_nets(values):
    """The net of each track of a channel, from the top down; the dummies use B, or BOT1 when tied there."""
    groups = range(1, len(values["units"]) + 1)
    middle = [DUMMY] if values["dummies"] == "ring" and values["dummy_tie"] == "substrate" else []
    return [*(f"TOP{group}" for group in groups), *middle, *(f"BOT{group}" for group in groups)]


def least_line(kit):
    """The narrowest line in nm that joins the tracks to the straps and the straps to the bottom plate."""
    layers = STACKS[kit.name]
    return snap_up(max(least_length(kit, layers.across, layers.upright), least_width(kit, layers.upright, layers.bottom)), 2 * GRID_NM)


def landing_side(values):
    """The unit parameter that runs across the landings: w, or l in an array turned a quarter."""
    return "l" if values["side"] in ("bottom", "top") else "w"


def landing_space(kit, line):
    """The space between the landings of both plates, which run side by side on the upright and bottom metals."""
    layers = STACKS[kit.name]
    return max(kit.space(layers.upright, line, 10**9), kit.space(layers.bottom, line, 10**9))


def pad_side(kit):
    """The side of the square pad on the bottom metal that takes the top plate down."""
    layers = STACKS[kit.name]
    pad_cut = kit.cut(layers.bottom, layers.top)
    return snap_up(max(kit.rule(pad_cut.size) + 2 * max(kit.rule(pad_cut.below_enclosure), kit.rule(pad_cut.below_endcap)),
                       least_length(kit, layers.upright, layers.bottom), math.isqrt(least_area(kit, layers.bottom) - 1) + 1), 2 * GRID_NM)


def landing_centre(kit, width, line):
    """The centre of the top plate's landing and pad under a unit width nm across, clear of the bottom plate's tab."""
    layers = STACKS[kit.name]
    pad = pad_side(kit)
    tab_left = width + kit.rule(layers.enclose) - line
    bottom_space = kit.space(layers.bottom, max(pad, line), pad)
    return snap_down(min(width // 2, tab_left - bottom_space - pad // 2, tab_left - landing_space(kit, line) - line // 2))


def widest_line(kit, values):
    """The widest line in nm whose two landings, and the pad, fit side by side under the unit's bottom plate."""
    enclose, pad = kit.rule(STACKS[kit.name].enclose), pad_side(kit)
    width = kit.nm(landing_side(values), values[landing_side(values)])
    line = snap_down(width // 2 + enclose, 2 * GRID_NM)
    while line > 0 and landing_centre(kit, width, line) - max(line, pad) // 2 < -enclose:
        line -= 2 * GRID_NM
    return line


def unit_geometry(kit, values):
    layers = STACKS[kit.name]
    width, length = kit.nm("w", values["w"]), kit.nm("l", values["l"])
    enclose = kit.rule(layers.enclose)
    plate_cut, pad_cut = kit.cut(layers.dielectric, layers.top), kit.cut(layers.bottom, layers.top)
    dielectric = box(0, 0, width, length)

    # Size the lines, the pad that takes the top plate down and the strap that reaches it. A coupling array may ask for
    # wider lines, whose stacks then hold more cuts.
    line = kit.nm("line", values["line"]) if values["line"] else least_line(kit)
    cut = kit.rule(pad_cut.size)
    pad_size = pad_side(kit)
    strap_width = snap_up(max(kit.rule(f"{layers.top}_width"), cut + 2 * kit.rule(pad_cut.above_enclosure), pad_size), 2 * GRID_NM)

    # Put the bottom plate's tab at its right edge and the pad left of it, under the middle where it fits
    tab_left, tab_right = width + enclose - line, width + enclose
    centre = landing_centre(kit, width, line)

    # Keep the pad's cut the plate enclosures and a bottom-metal space below the dielectric.
    # Magic's SG13G2 rules hold a TopVia1 that far from the Vmim region, though the KLayout deck does not check it.
    # Space the pad by the run of the landing around it, which faces the plates above and below over the line's width.
    reach = enclose + kit.rule(plate_cut.below_enclosure) + kit.space(layers.bottom)
    run = max(pad_size, line)
    pad_top = min(-reach + (pad_size - cut) // 2, -enclose - kit.space(layers.bottom, width + 2 * enclose, run))
    if layers.metal_space_dielectric:
        pad_top = min(pad_top, -kit.rule(layers.metal_space_dielectric))
    pad = box(centre - pad_size // 2, pad_top - pad_size, centre + pad_size // 2, pad_top)
    offset = (pad_size - cut) // 2
    pad_cut_box = box(pad.left + offset, pad.bottom + offset, pad.left + offset + cut, pad.bottom + offset + cut)
    strap_bottom = pad_cut_box.bottom - kit.rule(pad_cut.above_enclosure)

    # Grow the top plate to its contacts' enclosure, its least width and the strap
    grow = kit.rule(plate_cut.above_enclosure) - kit.rule(plate_cut.below_enclosure)
    plate = dielectric.enlarged(grow, grow)
    least = snap_up(kit.rule(f"{layers.top}_width"), 2 * GRID_NM)
    if plate.width() < least:
        left = snap_down(width // 2 - least // 2)
        plate = box(left, plate.bottom, left + least, plate.top)
    if plate.height() < least:
        bottom = snap_down(length // 2 - least // 2)
        plate = box(plate.left, bottom, plate.right, bottom + least)
    strap = box(centre - strap_width // 2, strap_bottom, centre + strap_width // 2, plate.bottom)
    plate = box(min(plate.left, strap.left), plate.bottom, max(plate.right, strap.right), plate.top)
    top = (db.Region(plate) + db.Region(strap)).merged()
    tab = box(tab_left, pad.bottom, tab_right, -enclose)
    bottom = (db.Region(dielectric.enlarged(enclose, enclose)) + db.Region(tab)).merged()

    # Space the rows for the tracks and the pads, straps and plates of the row below
    nets = slot_nets(values)
    across_space = kit.space(layers.across, line, 10**9)
    tracks = len(nets) * line + (len(nets) - 1) * across_space
    over = plate.top - length
    gaps = [2 * enclose + tracks,
            -pad.bottom + enclose + kit.space(layers.bottom, width + 2 * enclose, run),
            -strap_bottom + over + kit.space(layers.top, plate.width(), strap.width()),
            kit.rule(layers.dielectric_space),
            2 * enclose + kit.space(layers.bottom, width + 2 * enclose, width + 2 * enclose)]
    if layers.top_space_dielectric:
        gaps.append(-strap_bottom + kit.rule(layers.top_space_dielectric))
    if layers.metal_space_dielectric:
        gaps.append(-pad.bottom + kit.rule(layers.metal_space_dielectric))
    if layers.plate_space:
        gaps.append(2 * enclose + kit.rule(layers.plate_space))
    channel = snap_up(max(gaps), 2 * GRID_NM)

    # Space the columns for the plates, the straps and the upright lines
    plate_width = width + 2 * enclose
    pitches = [plate_width + kit.space(layers.bottom, plate_width, length + 2 * enclose),
               plate.width() + kit.space(layers.top, plate.width(), plate.height()),
               width + kit.rule(layers.dielectric_space),
               tab.right - (centre - line // 2) + kit.space(layers.upright, line, channel)]
    if layers.top_space_dielectric:
        pitches.append(max(width - plate.left, plate.right) + kit.rule(layers.top_space_dielectric))
    if layers.metal_space_dielectric:
        pitches.append(width + enclose + kit.rule(layers.metal_space_dielectric))
    if layers.plate_space:
        pitches.append(plate_width + kit.rule(layers.plate_space))
    pitch = snap_up(max(pitches), 2 * GRID_NM)

    # Stack the tracks in the middle of the channel, between the plates
    upper = -enclose - snap_down((channel - 2 * enclose - tracks) // 2)
    slots = []
    for index in range(len(nets)):
        slot_top = upper - index * (line + across_space)
        slots.append((slot_top - line, slot_top))
    top_landing = box(centre - line // 2, pad.bottom, centre + line // 2, pad.top)
    bottom_landing = box(tab.left, pad.bottom, tab.right, pad.top)
    low, high = min(slots[-1][0], pad.bottom), max(slots[0][1], pad.top)
    return Unit(dielectric, bottom, top, pad, pad_cut_box, top_landing, bottom_landing, line, pitch, length + channel,
                slots, (low, high))


def draw_unit(kit, unit, layout, cell_name):
    """The unit cell: both plates, the plate contacts, the pad and the two upright straps."""
    layers = STACKS[kit.name]
    canvas = Canvas(kit, layout, cell_name)
    canvas.rect(layers.dielectric, unit.dielectric)
    canvas.region(layers.bottom, unit.bottom)
    canvas.region(layers.top, unit.top)
    plate_cut = kit.cut(layers.dielectric, layers.top)
    inset = kit.rule(plate_cut.below_enclosure)
    for shape in cut_boxes(kit, plate_cut, unit.dielectric.enlarged(-inset, -inset)):
        canvas.rect(plate_cut.layer, shape)
    canvas.rect(layers.bottom, unit.pad)
    canvas.rect(kit.cut(layers.bottom, layers.top).layer, unit.pad_cut)
    for landing in (unit.top_landing, unit.bottom_landing):
        stack(canvas, landing, layers.upright, layers.bottom)
        canvas.rect(layers.upright, box(landing.left, unit.upright[0], landing.right, unit.upright[1]))
    return canvas


def capacitor(kit, given, layout=None):
    values = check(kit, given)
    layers = STACKS[kit.name]
    block = new_block(kit, name(kit, values), layout)
    canvas = block.canvas
    coupling = values["dummies"] == "none"
    turn = TURNS[values["side"]]

    # Draw the unit of a quarter-turned array with w and l swapped, so that the turn leaves w across as in every other array
    quarter = values["side"] in ("bottom", "top")
    unit = unit_geometry(kit, {**values, "w": values["l"], "l": values["w"]} if quarter else values)
    cell = draw_unit(kit, unit, block.layout, f"{block.name}_unit")
    grid = compact(values["units"][0]) if coupling else arrangement(values["units"])
    dummy = DUMMY if values["dummy_tie"] == "substrate" else "BOT1"
    nets = slot_nets(values)
    line = unit.line
    upright_space = kit.space(layers.upright, line, 10**9)

    def slot(row, net):
        low, high = unit.slots[nets.index(net)]
        return row * unit.row_pitch + low, row * unit.row_pitch + high

    # Place the units and join each upright strap to its net's track in the channel below the row
    cards, dummies, ends = [], [], {}
    for row, groups in enumerate(grid):
        for column, group in enumerate(groups):
            if coupling and group is None:
                continue
            x = column * unit.pitch
            canvas.place(cell, x, row * unit.row_pitch)
            top, bottom = (f"TOP{group}", f"BOT{group}") if group else (dummy, dummy)
            (cards if group else dummies).append((group, top, bottom))
            for net, landing in ((top, unit.top_landing), (bottom, unit.bottom_landing)):
                low, high = slot(row, net)
                stack(canvas, box(x + landing.left, low, x + landing.right, high), layers.across, layers.upright)
                ends[row, net] = max(ends.get((row, net), 0), x + landing.right)

    # List one card per unit, the groups in order and the dummies last
    for index, (_, top, bottom) in enumerate(sorted(cards, key=lambda card: card[0]) + dummies, 1):
        block.devices.append(kit.capacitor_card(f"XC{index}", [top, bottom], values["w"], values["l"]))

    # Run one trunk per group net left of the array, and each row's track from its trunk to the row's last strap of that net.
    # Keep the trunks of an array without dummies clear of the plates and run them along its whole side, so that a device
    # beside it reaches them anywhere.
    start = unit.top_landing.left - upright_space
    if coupling:
        start = min(start, unit.bottom.bbox().left, unit.top.bbox().left)
    trunks = {}
    for index, net in enumerate(net for net in nets if net != DUMMY):
        right = start - index * (line + upright_space)
        rows = [row for row in range(len(grid)) if (row, net) in ends]
        low, high = min(slot(row, net)[0] for row in rows), max(slot(row, net)[1] for row in rows)
        if coupling:
            high = max(high, (len(grid) - 1) * unit.row_pitch + unit.dielectric.top)
        grow = snap_up(max(0, -(-least_area(kit, layers.upright) // line) - (high - low)), 2 * GRID_NM) // 2
        trunks[net] = box(right - line, low - grow, right, high + grow)
        canvas.rect(layers.upright, trunks[net])
        for row in rows:
            low, high = slot(row, net)
            canvas.rect(layers.across, box(right - line, low, ends[row, net], high))
            stack(canvas, box(right - line, low, right, high), layers.across, layers.upright)

    # Turn the trunks to the named side
    if coupling:
        block.cell.transform(turn)
        trunks = {net: shape.transformed(turn) for net, shape in trunks.items()}

    # Ring the array and run each dummy track out to the ring's sides, dropping to Metal1 there
    gap = 2 * max(kit.space(layers.across), upright_space)
    tie_width = kit.nm("tie_width", values["tie_width"])
    inner = canvas.bbox().enlarged(gap, gap)
    if DUMMY in nets:
        drop = ["metal1", *(step.above for step in kit.route("metal1", layers.across))]
        height = max(line, snap_up(-(-max(least_area(kit, layer) for layer in drop) // tie_width), 2 * GRID_NM))
        for row in range(len(grid)):
            low, high = slot(row, DUMMY)
            middle = (low + high) // 2
            canvas.rect(layers.across, box(inner.left - tie_width, low, inner.right + tie_width, high))
            for left in (inner.left - tie_width, inner.right):
                stack(canvas, box(left, middle - height // 2, left + tie_width, middle + height // 2), "metal1", layers.across)
    if values["tie"] == "ring":
        tie = ring.draw(canvas, "substrate", inner, tie_width)

    for group in range(1, len(values["units"]) + 1):
        for net in (f"TOP{group}", f"BOT{group}"):
            block.port(net, layers.upright, trunks[net])
    block.values = values
    if values["tie"] == "ring":
        block.port(DUMMY, "metal1", tie)
        block.substrate = {DUMMY}
    return block
