# MIM capacitor array generator

import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from hebrix import kits, symbol, tile
from hebrix.cli import write_cell
from hebrix.kits import sg13g2
from hebrix.kits.base import GRID_NM, Wide
from hebrix.primitives import capacitor

KIT_NAMES = ("sg13g2", "sky130a")
STEP = GRID_NM / 1000
CASES = Path(__file__).resolve().parent / "cases"


def values(**change):
    return {"w": 5.0, "l": 5.0, "units": [1, 4], **change}


def draw(kit_name, **change):
    return capacitor.capacitor(kits.load(kit_name), values(**change))


def card_nets(block):
    return [card.split()[1:3] for card in block.devices]


def card_size(card):
    found = dict(re.findall(r"\b([wl])=([0-9.]+)", card))
    return float(found["w"]), float(found["l"])


# Unit size limits

LIMIT_CASES = [(kit_name, parameter, side) for kit_name in KIT_NAMES for parameter in ("w", "l") for side in ("low", "high")]


@pytest.mark.parametrize("kit_name, parameter, side", LIMIT_CASES)
def test_size_inside_draws(kit_name, parameter, side):
    end = getattr(kits.load(kit_name).limits[f"capacitor_{parameter}"], side)
    block = draw(kit_name, **{parameter: end})
    print(f"drew {block.name}")
    assert all(card_size(card)[parameter == "l"] == end for card in block.devices)


@pytest.mark.parametrize("kit_name, parameter, side", LIMIT_CASES)
def test_size_past_raises(kit_name, parameter, side):
    limit = kits.load(kit_name).limits[f"capacitor_{parameter}"]
    end = getattr(limit, side)
    past = round(end - STEP if side == "low" else end + STEP, 6)
    print(f"{kit_name} {parameter} = {past:g}")
    with pytest.raises(ValueError, match=rf"^{parameter} = {past:g} is outside {limit.low:g} to {limit.high:g} on {kit_name}"):
        draw(kit_name, **{parameter: past})


def test_sg13g2_least_unit_keeps_the_area_rule():
    kit = kits.load("sg13g2")
    low = kit.limits["capacitor_w"].low
    assert low * low >= kit.rules["mim_area"].value
    assert round(low - STEP, 3) ** 2 < kit.rules["mim_area"].value
    assert low >= kit.rules["mim_width"].value


def test_sky130a_least_unit_is_the_width_rule():
    kit = kits.load("sky130a")
    assert kit.limits["capacitor_w"].low == kit.limits["capacitor_l"].low == 1.0
    assert "capm.1" in kit.limits["capacitor_w"].source


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_off_grid_size_raises(kit_name):
    with pytest.raises(ValueError, match=r"^w = 5.001 um is off the 5 nm grid"):
        draw(kit_name, w=5.001)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("past", [0.2, 6.5])
def test_tie_width_past_raises(kit_name, past):
    with pytest.raises(ValueError, match=rf"^tie_width = {past:g} is outside"):
        draw(kit_name, tie_width=past)


# Unit and group counts

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units", [[1], [capacitor.UNITS], [2] * capacitor.GROUPS, [capacitor.UNITS] * capacitor.GROUPS, [1, 16, 2, 4]])
def test_counts_inside_draw(kit_name, units):
    block = draw(kit_name, units=units)
    print(f"drew {block.name}, {len(block.devices)} units")
    groups = len(units)
    assert block.ports == [net for group in range(1, groups + 1) for net in (f"TOP{group}", f"BOT{group}")] + ["B"]
    size = len(capacitor.arrangement(units))
    assert len(block.devices) == size * size


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units, message", [
    ([0], r"0 units in a group, outside 1 to 16"),
    ([4, capacitor.UNITS + 1], r"17 units in a group, outside 1 to 16"),
    ([], r"0 groups, outside 1 to 4"),
    ([2] * (capacitor.GROUPS + 1), r"5 groups, outside 1 to 4"),
])
def test_counts_past_raise(kit_name, units, message):
    print(f"{kit_name} units = {units}")
    with pytest.raises(ValueError, match=rf"^units = \[.*\] asks for {message}"):
        draw(kit_name, units=units)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units", [[1, 3], [3, 2, 5], [1, 1]])
def test_two_odd_groups_raise(kit_name, units):
    with pytest.raises(ValueError, match=r"^units = .* odd count in groups .*only one group can take the centre"):
        draw(kit_name, units=units)


# Garbled parameter sets

@pytest.mark.parametrize("change, parameter", [
    ({"units": 4}, "units"), ({"units": "1x4"}, "units"), ({"units": [1.0, 4.0]}, "units"), ({"units": [True, 4]}, "units"),
    ({"units": [[1], [4]]}, "units"), ({"w": "5"}, "w"), ({"l": None}, "l"), ({"w": float("nan")}, "w"),
    ({"dummy_tie": "top"}, "dummy_tie"), ({"tie_width": "wide"}, "tie_width"), ({"colour": "red"}, "colour"),
])
def test_garbled_parameter_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"(?<![\w]){parameter}(?![\w])"):
        draw("sg13g2", **change)


@pytest.mark.parametrize("missing", ["w", "l", "units"])
def test_missing_parameter_raises(missing):
    given = {key: value for key, value in values().items() if key != missing}
    with pytest.raises(ValueError, match=rf"parameter '{missing}' is missing"):
        capacitor.capacitor(kits.load("sg13g2"), given)


@pytest.mark.parametrize("given", [[("w", 5.0)], "w=5", None], ids=["list", "string", "none"])
def test_parameter_set_not_a_table_raises(given):
    with pytest.raises(ValueError, match="table"):
        capacitor.capacitor(kits.load("sg13g2"), given)


def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        capacitor.capacitor(kits.load("nokit"), values())


# Common-centroid placement

def centroids(units):
    core = capacitor.placement(units)
    found = {}
    for row, cells in enumerate(core):
        for column, group in enumerate(cells):
            if group:
                found.setdefault(group, []).append((row, column))
    return len(core), found


@pytest.mark.parametrize("units", [[1, 4], [4, 1], [2, 2], [1, 2, 4, 8], [8, 4, 2, 1], [16, 16, 16, 16], [3, 16], [16, 3], [5]])
def test_each_group_centroid_is_the_centre(units):
    size, found = centroids(units)
    middle = (size - 1) / 2
    for group, positions in found.items():
        rows = sum(row for row, _ in positions) / len(positions)
        columns = sum(column for _, column in positions) / len(positions)
        print(f"{units}: group {group} of {len(positions)} at ({rows:g}, {columns:g}) in a {size} x {size} core")
        assert (rows, columns) == (middle, middle)
    assert {group: len(positions) for group, positions in found.items()} == {group: count for group, count in enumerate(units, 1)}


@pytest.mark.parametrize("units, size", [([1], 1), ([1, 4], 3), ([4, 4], 3), ([5, 4], 3), ([6, 4], 5), ([16] * 4, 9), ([16, 16, 16, 15], 9)])
def test_core_is_the_least_odd_square(units, size):
    assert len(capacitor.placement(units)) == size


@pytest.mark.parametrize("units, centre", [([1, 4], 1), ([4, 1], 2), ([2, 2], None), ([4, 3], 2)])
def test_odd_group_takes_the_centre(units, centre):
    core = capacitor.placement(units)
    assert core[len(core) // 2][len(core) // 2] == centre


def test_ring_of_dummies_surrounds_the_core():
    grid = capacitor.arrangement([1, 4])
    assert len(grid) == 5
    assert all(group is None for group in grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid])


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units", [[1, 4], [4, 1]])
def test_drawn_units_keep_the_centroid(kit_name, units):
    block = draw(kit_name, units=units)
    kit, layout = block.kit, block.layout
    dielectric = capacitor.STACKS[kit_name].dielectric
    shapes = db.Region(block.cell.begin_shapes_rec(layout.find_layer(*kit.layers[dielectric])))
    centres = sorted((shape.bbox().center().x, shape.bbox().center().y) for shape in shapes.each())
    grid = capacitor.arrangement(units)
    assert len(centres) == len(grid) ** 2
    middle = ((min(x for x, _ in centres) + max(x for x, _ in centres)) / 2, (min(y for _, y in centres) + max(y for _, y in centres)) / 2)
    columns = sorted({x for x, _ in centres})
    rows = sorted({y for _, y in centres})
    for group in range(1, len(units) + 1):
        found = [(columns[column], rows[row]) for row in range(len(grid)) for column in range(len(grid)) if grid[row][column] == group]
        centroid = (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
        print(f"{block.name}: group {group} centroid {centroid}, array centre {middle}")
        assert centroid == middle


# Wiring

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units, dummy_tie", [([1, 4], "substrate"), ([4, 1], "bot"), ([1, 2, 4, 8], "substrate")])
def test_each_strap_lands_once(kit_name, units, dummy_tie):
    block = draw(kit_name, units=units, dummy_tie=dummy_tie)
    kit, layout = block.kit, block.layout
    layers = capacitor.STACKS[kit_name]
    cut = kit.cut(layers.across, layers.upright).layer
    found = block.cell.shapes(layout.find_layer(*kit.layers[cut])).size()
    grid = capacitor.arrangement(units)
    rows = {group: sum(1 for row in grid if group in row) for group in range(1, len(units) + 1)}
    crossings = 2 * sum(rows.values())
    if dummy_tie == "bot":
        crossings += len(grid) - rows[1]
    print(f"{block.name}: {found} strap and trunk cuts for {len(grid) ** 2} units and {crossings} trunk crossings")
    assert found == 2 * len(grid) ** 2 + crossings


# Netlist

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units", [[1, 4], [4, 1]])
def test_one_card_per_unit_top_plate_first(kit_name, units):
    block = draw(kit_name, units=units)
    kit = block.kit
    nets = card_nets(block)
    size = len(capacitor.arrangement(units))
    print(f"{block.name}: {len(nets)} cards")
    assert [card.split()[0] for card in block.devices] == [f"XC{index}" for index in range(1, size * size + 1)]
    expected = [[f"TOP{group}", f"BOT{group}"] for group, count in enumerate(units, 1) for _ in range(count)]
    assert nets == expected + [["B", "B"]] * (size * size - sum(units))
    assert block.devices[0] == kit.capacitor_card("XC1", ["TOP1", "BOT1"], 5.0, 5.0)
    assert not any(re.search(r"\bm=", card) for card in block.devices)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_dummies_tie_to_bot1(kit_name):
    block = draw(kit_name, units=[2, 2], dummy_tie="bot")
    nets = card_nets(block)
    assert nets[4:] == [["BOT1", "BOT1"]] * (len(nets) - 4)
    assert "B" in block.ports and block.name.endswith("_u2x2_dbot")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_names_start_with_the_kit(kit_name):
    kit = kits.load(kit_name)
    assert draw(kit_name).name == f"{kit.short}_cap_w5_l5_u1x4"
    assert draw(kit_name, w=1.5, l=2.25, units=[2, 1], tie_width=1.0).name == f"{kit.short}_cap_w1p5_l2p25_u2x1_t1"


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_ports_are_labelled_on_metal(kit_name):
    block = draw(kit_name, units=[1, 2, 4])
    kit, layout = block.kit, block.layout
    for port in block.ports:
        metal, shape = block.shapes[port]
        drawn = db.Region(block.cell.begin_shapes_rec(layout.find_layer(*kit.layers[metal])))
        assert (db.Region(shape) - drawn).is_empty(), port
        texts = [text.text for text in block.cell.shapes(layout.find_layer(*kit.labels[metal])).each() if text.is_text()]
        assert any(text.string == port and shape.contains(text.trans.disp) for text in texts), port
    print(f"{block.name}: ports {block.ports}")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_symbol_has_a_pin_per_port(kit_name):
    block = draw(kit_name, units=[1, 2])
    text = symbol.write(block)
    pins = re.findall(r"\{name=(\w+) dir=inout\}", text)
    print(f"{block.name}: symbol pins {pins}")
    assert pins == block.ports


# Tile lists

@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_tile_list_draws_capacitors(kit_name):
    kit = kits.load(kit_name)
    blocks = tile.instances(kit, CASES / "tile_capacitor.toml")
    names = [block.name for block in blocks]
    print(f"{kit_name}: {names}")
    length = "5" if kit_name == "sg13g2" else "4"
    assert names == [f"{kit.short}_cap_w5_l{length}_u{units}{tie}" for units in ("1x4", "4x1") for tie in ("", "_dbot")]
    assert all(block.substrate == {"B"} and block.ports[-1] == "B" for block in blocks)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_tile_list_with_flat_units_raises(kit_name):
    with pytest.raises(ValueError, match=r"units = 1 is not a list"):
        tile.instances(kits.load(kit_name), CASES / "tile_capacitor_flat_units.toml")


# Total MIM area

LIMIT_UM2 = 174800
UNDER = {"w": 50.0, "l": 43.16, "units": [16, 16]}
OVER = {"w": 50.0, "l": 43.165, "units": [16, 16]}


def drawn_area(block, folder):
    """The merged area of the dielectric in the cell's written GDS, in nm²."""
    write_cell(block, folder)
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{block.name}.gds"))
    top = layout.cell(block.name)
    layer = layout.find_layer(*block.kit.layers[capacitor.STACKS[block.kit.name].dielectric])
    return db.Region(top.begin_shapes_rec(layer)).merged().area() * round(layout.dbu * 1000) ** 2


def test_sg13g2_total_area_is_mim_gr():
    rule = kits.load("sg13g2").rules[capacitor.STACKS["sg13g2"].total_area]
    assert rule.value == LIMIT_UM2 and rule.source == "SG13G2 Layout Rules, 6.11 MIM.gR"


def test_sky130a_has_no_total_area():
    assert capacitor.STACKS["sky130a"].total_area == ""
    block = draw("sky130a", w=30.0, l=30.0, units=[capacitor.UNITS] * capacitor.GROUPS)
    area = capacitor.dielectric_area(block.kit, block.values)
    print(f"{block.name}: {capacitor.square_um(area)} um² of capm drawn")
    assert area == 11 * 11 * 30000 * 30000


def test_issue_set_is_refused():
    with pytest.raises(ValueError, match=r"^units = \[16, 16\] of 50 x 50 um draws 202500 um² of MIM with its dummies, "
                                         r"over 174800 um² on sg13g2 \(SG13G2 Layout Rules, 6\.11 MIM\.gR\)$"):
        tile.instances(kits.load("sg13g2"), CASES / "tile_capacitor_mim_total.toml")


@pytest.mark.parametrize("swap", [False, True], ids=["w_long", "l_long"])
def test_area_just_under_draws_what_it_counts(swap, tmp_path):
    given = {**UNDER, "w": UNDER["l"], "l": UNDER["w"]} if swap else UNDER
    block = capacitor.capacitor(kits.load("sg13g2"), given)
    counted, drawn = capacitor.dielectric_area(block.kit, block.values), drawn_area(block, tmp_path)
    print(f"{block.name}: {capacitor.square_um(counted)} um² counted, {capacitor.square_um(drawn)} um² drawn")
    assert counted == drawn == 174798 * 10**6


@pytest.mark.parametrize("swap", [False, True], ids=["w_long", "l_long"])
def test_area_just_over_raises(swap):
    given = {**OVER, "w": OVER["l"], "l": OVER["w"]} if swap else OVER
    with pytest.raises(ValueError, match=r"draws 174818\.25 um² of MIM with its dummies, over 174800 um² .*MIM\.gR"):
        capacitor.capacitor(kits.load("sg13g2"), given)


@pytest.mark.parametrize("units", [[capacitor.UNITS] * capacitor.GROUPS, [1]])
def test_count_sets_the_area(units, tmp_path):
    block = draw("sg13g2", w=6.5, l=3.25, units=units)
    counted, drawn = capacitor.dielectric_area(block.kit, block.values), drawn_area(block, tmp_path)
    print(f"{block.name}: {capacitor.square_um(counted)} um² counted, {capacitor.square_um(drawn)} um² drawn")
    assert counted == drawn == len(capacitor.arrangement(units)) ** 2 * 6500 * 3250


# Coupling arrays without dummies

SIDE_OF = {"left": lambda shape, edge: shape.left - edge.left, "right": lambda shape, edge: edge.right - shape.right,
           "bottom": lambda shape, edge: shape.bottom - edge.bottom, "top": lambda shape, edge: edge.top - shape.top}
OPPOSITE = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}
OUTSIDE = {"left": lambda shape, plates: shape.right <= plates.left, "right": lambda shape, plates: shape.left >= plates.right,
           "bottom": lambda shape, plates: shape.top <= plates.bottom, "top": lambda shape, plates: shape.bottom >= plates.top}


def coupling(kit_name, **change):
    return draw(kit_name, **{"w": 6.0, "l": 4.5, "units": [4], "dummies": "none", **change})


def dielectric_shapes(block):
    kit, layout = block.kit, block.layout
    layer = layout.find_layer(*kit.layers[capacitor.STACKS[kit.name].dielectric])
    return [shape.bbox() for shape in db.Region(block.cell.begin_shapes_rec(layer)).each()]


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("count", [1, 2, 3, 4, 7, capacitor.UNITS])
def test_coupling_draws_no_dummies(kit_name, count):
    block = coupling(kit_name, units=[count])
    shapes = dielectric_shapes(block)
    print(f"{block.name}: {len(shapes)} MIM shapes, {len(block.devices)} cards for {count} units")
    assert len(shapes) == len(block.devices) == count
    assert card_nets(block) == [["TOP1", "BOT1"]] * count
    assert capacitor.dielectric_area(block.kit, block.values) == count * 6000 * 4500


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("side", capacitor.SIDES)
def test_coupling_ports_face_the_side(kit_name, side):
    block = coupling(kit_name, units=[3], side=side)
    edge = block.cell.bbox()
    plates = db.Region(dielectric_shapes(block)).bbox()
    assert block.ports == ["TOP1", "BOT1", "B"]
    for port in ("TOP1", "BOT1"):
        _, shape = block.shapes[port]
        distances = {name: measure(shape, edge) for name, measure in SIDE_OF.items()}
        print(f"{block.name}: {port} at {shape}, {distances[side] / 1000:g} um from the {side} edge")
        assert distances[side] < 3000 < distances[OPPOSITE[side]]
        assert OUTSIDE[side](shape, plates)

        # Check that the port runs along the whole side of the plates
        along = (shape.bottom, shape.top, plates.bottom, plates.top) if side in ("left", "right") else (shape.left, shape.right, plates.left, plates.right)
        assert along[0] <= along[2] and along[1] >= along[3]


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("side", ["bottom", "top"])
def test_turned_coupling_keeps_w_across(kit_name, side):
    shapes = dielectric_shapes(coupling(kit_name, side=side))
    assert {(shape.width(), shape.height()) for shape in shapes} == {(6000, 4500)}


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_coupling_without_tie(kit_name):
    block = coupling(kit_name, tie="none")
    print(f"{block.name}: ports {block.ports}")
    assert block.ports == ["TOP1", "BOT1"] and not block.substrate
    assert block.name == f"{block.kit.short}_cap_w6_l4p5_u4_d0_left_notie"


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("change, message", [
    ({"units": [2, 2]}, r"^units = \[2, 2\] asks for 2 groups, and an array without dummies takes one group only"),
    ({"units": [1, 4]}, r"^units = \[1, 4\] asks for 2 groups"),
    ({"side": "up"}, r"side = 'up' is not one of left, right, bottom, top"),
    ({"side": "Left"}, r"side = 'Left' is not one of"),
    ({"dummies": "some"}, r"dummies = 'some' is not one of ring, none"),
    ({"dummy_tie": "bot"}, r"^dummy_tie = 'bot' ties dummies, and dummies = 'none' draws none"),
    ({"tie": "none", "tie_width": 1.0}, r"^tie_width = 1 sizes the tie ring, and tie = 'none' draws none"),
    ({"units": [capacitor.UNITS + 1]}, r"17 units in a group, outside 1 to 16"),
    ({"units": [0]}, r"0 units in a group"),
])
def test_coupling_refuses(kit_name, change, message):
    print(f"{kit_name}: {change}")
    with pytest.raises(ValueError, match=message):
        coupling(kit_name, **change)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("change", [{"side": "top"}, {"tie": "none"}])
def test_ring_array_refuses_coupling_options(kit_name, change):
    with pytest.raises(ValueError, match=rf"^{next(iter(change))} = .* needs dummies = 'none'"):
        draw(kit_name, **change)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_coupling_names_never_meet_ring_names(kit_name):
    kit = kits.load(kit_name)
    names = {coupling(kit_name, units=[4], side=side).name for side in capacitor.SIDES}
    names |= {coupling(kit_name, units=[4], side=side, tie="none").name for side in capacitor.SIDES}
    rings = {draw(kit_name, w=6.0, l=4.5, units=[4], dummy_tie=tie).name for tie in ("substrate", "bot")}
    print(f"{kit_name}: {sorted(names | rings)}")
    assert len(names) == 8 and not names & rings
    assert f"{kit.short}_cap_w6_l4p5_u4_d0_bottom" in names


LARGEST_COUPLING = {"w": 50.0, "l": 50.0, "units": [capacitor.UNITS], "dummies": "none"}


def test_largest_coupling_stays_under_the_total_area():
    kit = kits.load("sg13g2")
    area = capacitor.dielectric_area(kit, capacitor.check(kit, LARGEST_COUPLING))
    print(f"largest coupling array: {capacitor.square_um(area)} um² of MIM")
    assert area == 16 * 50000 * 50000 < kit.area("mim_total_area")


@pytest.mark.parametrize("limit, refused", [(40000, False), (39999.99, True)])
def test_coupling_keeps_the_total_area_rule(monkeypatch, limit, refused):
    kit = kits.load("sg13g2")
    rule = kit.rules["mim_total_area"]
    monkeypatch.setitem(kit.rules, "mim_total_area", dataclasses.replace(rule, value=limit))
    if not refused:
        assert capacitor.check(kit, LARGEST_COUPLING)["units"] == [16]
        return
    with pytest.raises(ValueError, match=r"^units = \[16\] of 50 x 50 um draws 40000 um² of MIM, over 39999\.99 um² on sg13g2 \(.*MIM\.gR\)$"):
        capacitor.check(kit, LARGEST_COUPLING)


def test_lna_coupling_capacitance_is_the_hand_value():
    block = coupling("sg13g2", w=25.75, l=25.75, units=[4])
    shapes = dielectric_shapes(block)
    drawn = sum(sg13g2.CAPACITOR_AREA * shape.area() / 1e6 + sg13g2.CAPACITOR_PERIMETER * shape.perimeter() / 1e3 for shape in shapes)
    hand = 4 * (sg13g2.CAPACITOR_AREA * 25.75 ** 2 + sg13g2.CAPACITOR_PERIMETER * 4 * 25.75)
    print(f"{block.name}: {drawn * 1e15:.3f} fF drawn, {hand * 1e15:.3f} fF by hand")
    assert drawn == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(3994.855e-15, rel=1e-6)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_tile_list_with_two_coupling_groups_raises(kit_name):
    with pytest.raises(ValueError, match=r"^units = \[2, 2\] asks for 2 groups, and an array without dummies takes one group only$"):
        tile.instances(kits.load(kit_name), CASES / "capacitor_coupling_two_groups.toml")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_coupling_line_widens_the_trunks_and_fills_the_stacks(kit_name):
    kit = kits.load(kit_name)
    least = capacitor.least_line(kit)
    plain = coupling(kit_name, units=[2])
    wide = coupling(kit_name, units=[2], line=1.0)
    cut = kit.layer(kit.cut(capacitor.STACKS[kit_name].upright, capacitor.STACKS[kit_name].bottom).layer)
    counts = {block.name: db.Region(block.cell.begin_shapes_rec(block.layout.find_layer(*cut))).count() for block in (plain, wide)}
    widths = {block.name: {port: block.shapes[port][1].width() for port in ("TOP1", "BOT1")} for block in (plain, wide)}
    print(f"{kit_name}: least line {least} nm, trunk widths {widths}, cuts under the bottom plate {counts}")
    assert widths[plain.name] == {"TOP1": least, "BOT1": least}
    assert widths[wide.name] == {"TOP1": 1000, "BOT1": 1000}
    assert counts[wide.name] >= 2 * counts[plain.name]
    assert wide.name == plain.name + "_line1"


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_coupling_line_at_the_least_draws(kit_name):
    least = capacitor.least_line(kits.load(kit_name))
    block = coupling(kit_name, line=least / 1000)
    assert block.shapes["TOP1"][1].width() == least


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("under", [True, False], ids=["under the least", "off the 10 nm step"])
def test_coupling_line_past_raises(kit_name, under):
    least = capacitor.least_line(kits.load(kit_name))
    line = (least - 2 * GRID_NM) / 1000 if under else (least + GRID_NM) / 1000
    with pytest.raises(ValueError, match=rf"^line = {line:g} um is not a multiple of 0\.01 um at or above the {least / 1000:g} um"):
        coupling(kit_name, line=line)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_ring_array_refuses_a_line(kit_name):
    with pytest.raises(ValueError, match=r"^line = 1\.0 needs dummies = 'none'"):
        draw(kit_name, line=1.0)


# Line against the unit's side

SWEEP_REFUSED = [
    ("sg13g2", {"w": 1.44, "l": 1.44, "units": [1], "side": "bottom", "tie": "ring", "line": 3.73}, "l", 1.2),
    ("sg13g2", {"w": 7.385, "l": 2.075, "units": [16], "side": "top", "tie": "ring", "line": 2.87}, "l", 1.51),
    ("sky130a", {"w": 1.0, "l": 1.0, "units": [4], "side": "bottom", "tie": "none", "line": 2.98}, "l", 0.49),
    ("sky130a", {"w": 13.11, "l": 4.01, "units": [3], "side": "bottom", "tie": "ring", "line": 3.79}, "l", 1.99),
    ("sky130a", {"w": 5.645, "l": 1.15, "units": [3], "side": "top", "tie": "ring", "line": 1.66}, "l", 0.56),
]

SWEEP_DRAWN = [
    ("sg13g2", {"w": 1.645, "l": 14.6, "units": [16], "side": "right", "tie": "ring", "line": 1.07}),
    ("sg13g2", {"w": 26.01, "l": 6.665, "units": [4], "side": "top", "tie": "ring", "line": 2.57}),
]

# The widest line by hand: half of the side, the bottom plate's enclosure on both sides and the space between the landings,
# 0.24 um of Mn.e on SG13G2 and 0.3 um of m3.2 on SKY130A, or Mn.f and m3.3d past their widths
LIMIT_LINES = [
    ("sg13g2", "left", 1.145, 1.05), ("sg13g2", "top", 1.145, 1.05), ("sg13g2", "bottom", 10.0, 5.48),
    ("sg13g2", "right", 20.0, 10.3), ("sky130a", "left", 1.0, 0.49), ("sky130a", "bottom", 1.0, 0.49),
    ("sky130a", "top", 6.665, 3.27), ("sky130a", "right", 10.0, 4.94),
]


def line_message(kit_name, line, across, value, limit):
    return (rf"^line = {line:g} um is over the {limit:g} um whose two landings fit side by side under a unit of "
            rf"{across} = {value:g} um on {kit_name} \(")


def assert_landings_apart(block):
    """The top plate's landing and pad sit under the bottom plate, the landing space clear of its tab."""
    kit, values = block.kit, block.values
    quarter = values["side"] in ("bottom", "top")
    unit = capacitor.unit_geometry(kit, {**values, "w": values["l"], "l": values["w"]} if quarter else values)
    enclose = kit.rule(capacitor.STACKS[kit.name].enclose)
    gap = unit.bottom_landing.left - unit.top_landing.right
    space = capacitor.landing_space(kit, unit.line)
    print(f"{block.name}: landings {unit.top_landing} and {unit.bottom_landing}, {gap} nm apart against {space} nm")
    assert gap >= space
    assert min(unit.top_landing.left, unit.pad.left) >= -enclose
    assert unit.bottom_landing.right <= unit.dielectric.right + enclose


@pytest.mark.parametrize("kit_name, given, across, limit", SWEEP_REFUSED)
def test_sweep_line_past_the_unit_raises(kit_name, given, across, limit):
    with pytest.raises(ValueError, match=line_message(kit_name, given["line"], across, given[across], limit)):
        coupling(kit_name, **given)


@pytest.mark.parametrize("kit_name, given", SWEEP_DRAWN)
def test_sweep_line_inside_the_unit_draws_apart(kit_name, given):
    block = coupling(kit_name, **given)
    assert capacitor.widest_line(block.kit, block.values) >= round(given["line"] * 1000)
    assert_landings_apart(block)


def limit_values(side, across, value):
    name = capacitor.landing_side({"side": side})
    return {"w": 2.5, "l": 2.5, name: value, "units": [3], "side": side}, name


@pytest.mark.parametrize("kit_name, side, across, limit", LIMIT_LINES)
def test_line_at_the_limit_draws(kit_name, side, across, limit):
    given, _ = limit_values(side, across, across)
    assert capacitor.widest_line(kits.load(kit_name), given) == round(limit * 1000)
    block = coupling(kit_name, **given, line=limit)
    assert_landings_apart(block)


@pytest.mark.parametrize("kit_name, side, across, limit", LIMIT_LINES)
def test_line_past_the_limit_raises(kit_name, side, across, limit):
    given, name = limit_values(side, across, across)
    past = round(limit + 2 * STEP, 3)
    print(f"{kit_name} {side}: {name} = {across:g}, line = {past:g}")
    with pytest.raises(ValueError, match=line_message(kit_name, past, name, across, limit)):
        coupling(kit_name, **given, line=past)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_line_limit_follows_the_side_across_the_landings(kit_name):
    kit = kits.load(kit_name)
    upright = {side: capacitor.widest_line(kit, {"w": 1.5, "l": 20.0, "side": side}) for side in capacitor.SIDES}
    print(f"{kit_name}: widest lines of a 1.5 by 20 um unit {upright}")
    assert upright["left"] == upright["right"] < upright["bottom"] == upright["top"]


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("wider", ["upright", "bottom"])
def test_landing_space_takes_the_wider_metal(monkeypatch, kit_name, wider):
    kit = kits.load(kit_name)
    layer = getattr(capacitor.STACKS[kit_name], wider)
    monkeypatch.setitem(kit.wide, layer, [Wide(0.5, 0.0, 1.0, "a rule of this test")])
    print(f"{kit_name}: {layer} spaced 1 um past 0.5 um")
    assert capacitor.landing_space(kit, 600) == 1000
    assert capacitor.landing_space(kit, 500) < 1000


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("line", ["wide", None, float("nan")])
def test_garbled_line_raises(kit_name, line):
    with pytest.raises(ValueError, match=r"\bline = "):
        coupling(kit_name, line=line)


@pytest.mark.parametrize("line, space", [(10.15, 600), (10.0, 210)], ids=["over Mn.f", "at Mn.f"])
def test_sg13g2_landing_keeps_the_wide_space_from_the_plates(line, space):
    block = coupling("sg13g2", w=10.095, l=19.7, units=[14], side="bottom", line=line)
    kit, values = block.kit, block.values
    unit = capacitor.unit_geometry(kit, {**values, "w": values["l"], "l": values["w"]})
    enclose = kit.rule("metal5_enclose_mim")
    above = -enclose - unit.top_landing.top
    below = unit.top_landing.bottom + unit.row_pitch - (unit.dielectric.top + enclose)
    print(f"{block.name}: landing {above} nm under its plate and {below} nm over the plate of the row below")
    assert min(above, below) >= space
