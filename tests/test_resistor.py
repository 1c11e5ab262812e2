# Resistor array generator

import dataclasses

import klayout.db as db
import pytest

from hebrix import kits
from hebrix.primitives import resistor

KIT_NAMES = ("sg13g2", "sky130a")
GRID = 0.005
WIDTH = {"sg13g2": 1.0, "sky130a": 1.41}


def values(kit_name, **change):
    given = {"w": WIDTH[kit_name], "l": 5.0, "units": [1, 2], **change}
    return {key: value for key, value in given.items() if value is not None}


def draw(kit_name, **change):
    block = resistor.resistor(kits.load(kit_name), values(kit_name, **change))
    print(f"drew {block.name}")
    return block


def refuse(kit_name, pattern, **change):
    with pytest.raises(ValueError, match=pattern) as raised:
        draw(kit_name, **change)
    print(f"refused {change}: {raised.value}")


def ends(block):
    """The two ends of every card, dummies included."""
    return [card.split()[1:3] for card in block.devices]


def group_resistance(block, group):
    """The resistance between a group's ends in units, from the cards' nets."""
    cards = [nets for nets in ends(block) if nets != ["B", "B"]]
    first, last = f"A{group}", f"B{group}"
    members = [nets for nets in cards if first in nets or last in nets or any(net.startswith(f"N{group}_") for net in nets)]
    if all(set(nets) == {first, last} for nets in members):
        return 1 / len(members)
    path, net = 0, first
    while net != last:
        card = next(nets for nets in members if net in nets)
        members.remove(card)
        net = card[1] if card[0] == net else card[0]
        path += 1
    return path


# Widths and lengths

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("key, limit", [("w", "resistor_w"), ("l", "resistor_l")])
def test_size_limits(kit_name, key, limit):
    kit = kits.load(kit_name)
    bound = kit.limits[limit]
    for inside in (bound.low, bound.high):
        assert draw(kit_name, **{key: inside}).devices
    for past in (round(bound.low - GRID, 3), round(bound.high + GRID, 3)):
        refuse(kit_name, rf"^{key} = {past:g} is outside {bound.low:g} to {bound.high:g} on {kit_name}", **{key: past})


@pytest.mark.parametrize("width", [0.5, 1.0, 0.355, 5.725])
def test_sky130_width_not_offered_raises(width):
    refuse("sky130a", rf"w = {width:g} is not one of 0.35, 0.69, 1.41, 2.85, 5.73 on sky130a", w=width)


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_sky130_widths_draw_their_model(width):
    block = draw("sky130a", w=width)
    assert all(f"res_xhigh_po_{width:.2f}".replace(".", "p") in card for card in block.devices)


# Groups

@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_group_counts(kit_name):
    draw(kit_name, units=[2] * resistor.GROUPS, order="interdigitated")
    draw(kit_name, units=[1])
    refuse(kit_name, r"gives 5 groups, outside 1 to 4", units=[2] * (resistor.GROUPS + 1))
    refuse(kit_name, r"gives 0 groups, outside 1 to 4", units=[])


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_unit_counts(kit_name):
    draw(kit_name, units=[resistor.UNITS, 2], dummies=0)
    refuse(kit_name, rf"gives a group {resistor.UNITS + 1} units, outside 1 to {resistor.UNITS}", units=[resistor.UNITS + 1, 2])
    refuse(kit_name, r"gives a group 0 units, outside 1 to 16", units=[0, 2])


def test_two_odd_groups_raise_for_common_centroid():
    refuse("sg13g2", r"more than one odd group", units=[1, 3])
    draw("sg13g2", units=[1, 3], order="interdigitated")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_dummies_limits(kit_name):
    draw(kit_name, dummies=0)
    draw(kit_name, dummies=resistor.DUMMIES)
    refuse(kit_name, r"dummies = -1 is outside 0 to 4", dummies=-1)
    refuse(kit_name, r"dummies = 5 is outside 0 to 4", dummies=resistor.DUMMIES + 1)


# Garbled and missing parameters

@pytest.mark.parametrize("change, pattern", [
    ({"units": "1,2"}, r"units = '1,2' is not a list"),
    ({"units": [1, "2"]}, r"holds '2', which is not a unit count"),
    ({"units": [1, True]}, r"holds True, which is not a unit count"),
    ({"units": [1, 2.0]}, r"holds 2.0, which is not a unit count"),
    ({"w": "1"}, r"w = '1' is not a float"),
    ({"l": 5.001}, r"l = 5.001 um is off the 5 nm grid"),
    ({"wiring": "star"}, r"wiring = 'star' is not one of series, parallel"),
    ({"order": "random"}, r"order = 'random' is not one of"),
    ({"w": None}, r"parameter 'w' is missing"),
    ({"units": None}, r"parameter 'units' is missing"),
    ({"bends": 1}, r"unknown parameter 'bends'"),
])
def test_garbled_parameters_raise(change, pattern):
    refuse("sg13g2", pattern, **change)


def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        kits.load("nokit")


# Heads

@pytest.mark.parametrize("style", ["tapered", ""])
def test_unknown_head_style_raises(style):
    kit = dataclasses.replace(kits.load("sg13g2"), resistor_head=style)
    with pytest.raises(ValueError, match=rf"sg13g2 has resistor head style {style!r}, not one of contact_bar, slot") as raised:
        resistor.resistor(kit, values("sg13g2"))
    print(f"refused: {raised.value}")


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_sky130_heads_draw_the_kit_slot_count(width):
    kit = kits.load("sky130a")
    block = draw("sky130a", w=width, units=[1], dummies=0)
    index = block.layout.find_layer(*kit.layer("contact"))
    heads = db.Region(block.cell.begin_shapes_rec(block.layout.find_layer(*kit.layer("poly")))).bbox()
    found = db.Region(block.cell.begin_shapes_rec(index)) & db.Region(heads)
    print(f"{found.count()} slots on the two heads of a {width} um body")
    assert found.count() == 2 * kit.resistor_slots[kit.nm("w", width)]


def test_slot_count_is_read_from_the_kit():
    kit = kits.load("sky130a")
    fewer = dataclasses.replace(kit, resistor_slots={**kit.resistor_slots, 2850: 2})
    print(f"slots at {resistor.slots(kit, 2850)} and, from a changed table, at {resistor.slots(fewer, 2850)}")
    assert len(resistor.slots(kit, 2850)) == 4
    assert len(resistor.slots(fewer, 2850)) == 2


# Order and wiring

@pytest.mark.parametrize("units", [[1, 2], [2, 1], [2, 2], [1, 4], [4, 1], [3, 2, 2]])
def test_common_centroid_centres_every_group(units):
    row = resistor.order({"units": units, "order": "common_centroid", "dummies": 1})
    centre = (len(row) - 1) / 2
    for group in range(len(units)):
        positions = [index for index, owner in enumerate(row) if owner == group]
        assert len(positions) == units[group]
        assert sum(positions) / len(positions) == pytest.approx(centre), (units, row)


@pytest.mark.parametrize("units", [[1, 3], [3, 1], [2, 2], [4, 2]])
def test_interdigitated_spreads_every_group(units):
    row = resistor.order({"units": units, "order": "interdigitated", "dummies": 0})
    for group in range(len(units)):
        positions = [index for index, owner in enumerate(row) if owner == group]
        assert len(positions) == units[group]
        gaps = [second - first for first, second in zip(positions, positions[1:])]
        assert not gaps or max(gaps) - min(gaps) <= 2, (units, row)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units", [[1, 2], [2, 1], [3, 4], [4, 3]])
def test_series_groups_chain_their_units(kit_name, units):
    block = draw(kit_name, units=units, order="interdigitated")
    for group, count in enumerate(units, start=1):
        assert group_resistance(block, group) == count


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("units", [[1, 4], [4, 1]])
def test_parallel_groups_share_their_ends(kit_name, units):
    block = draw(kit_name, units=units, wiring="parallel")
    for group, count in enumerate(units, start=1):
        assert group_resistance(block, group) == pytest.approx(1 / count)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_dummies_sit_on_b(kit_name):
    block = draw(kit_name, dummies=2)
    cards = ends(block)
    assert cards[:2] == [["B", "B"]] * 2 and cards[-2:] == [["B", "B"]] * 2
    assert all(card.split()[3] == "B" for card in block.devices)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_ports(kit_name):
    assert draw(kit_name, units=[1, 2, 1], order="interdigitated").ports == ["A1", "B1", "A2", "B2", "A3", "B3", "B"]


def cuts_under(block, kit, layer, shape):
    index = block.layout.find_layer(*kit.layer(layer))
    return db.Region(block.cell.begin_shapes_rec(index)).interacting(db.Region(shape)).count()


@pytest.mark.parametrize("kit_name, width, least", [("sg13g2", 10.0, 10), ("sg13g2", 4.0, 4), ("sky130a", 5.73, 4)])
def test_wide_heads_reach_their_tracks_through_rows_of_cuts(kit_name, width, least):
    kit = kits.load(kit_name)
    block = draw(kit_name, w=width, units=[2], wiring="parallel", dummies=0)
    _, track = block.shapes["A1"]
    found = cuts_under(block, kit, "via2", track)
    print(f"{found} cuts join the heads of two units of {width} um to track A1")
    assert found >= 2 * least


@pytest.mark.parametrize("kit_name, width", [("sg13g2", 0.5), ("sky130a", 0.35)])
def test_narrow_heads_keep_one_landing(kit_name, width):
    kit = kits.load(kit_name)
    block = draw(kit_name, w=width, units=[2], wiring="parallel", dummies=0)
    _, track = block.shapes["A1"]
    found = cuts_under(block, kit, "via2", track)
    print(f"{found} cuts join the heads of two narrow units to track A1")
    assert found == 2


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_stubs_keep_the_wide_metal_space(kit_name):
    kit = kits.load(kit_name)
    width = kit.nm("w", 10.0 if kit_name == "sg13g2" else 5.73)
    head = resistor.box(0, 0, width - 220, 760)
    pitch = width + resistor.unit_space(kit, width)
    run = 2000
    left, right = resistor.stub_span(kit, head, pitch, 290, run)
    gap = pitch - head.width() + left - head.left
    print(f"stub {right - left} nm wide, {gap} nm from the next head")
    assert gap >= kit.space("metal2", head.width(), run)
    assert right - left > 290
