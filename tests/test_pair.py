# Matched pair generator

import klayout.db as db
import pytest

from hebrix import kits
from hebrix.draw import least_length
from hebrix.primitives import mos, pair

KIT_NAMES = ("sg13g2", "sky130a")


def values(kit_name, **change):
    kit = kits.load(kit_name)
    return {"kind": "nmos", "w": 2.0, "l": kit.limits["mos_l"].low, "fingers": 8, "style": "common_centroid", **change}


def draw(kit_name, **change):
    return pair.pair(kits.load(kit_name), values(kit_name, **change))


# Finger splits

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("style, fingers", [("common_centroid", 8), ("common_centroid", 16), ("interdigitated", 2), ("interdigitated", 4)])
def test_split_inside_draws(kit_name, style, fingers):
    block = draw(kit_name, style=style, fingers=fingers)
    print(f"drew {block.name}")
    assert block.ports == ["D1", "D2", "G1", "G2", "S", "B"]


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("style, fingers, step", [("common_centroid", 4, 8), ("common_centroid", 12, 8), ("interdigitated", 1, 2), ("interdigitated", 3, 2)])
def test_split_past_raises(kit_name, style, fingers, step):
    with pytest.raises(ValueError, match=rf"fingers = {fingers} can't be split .* multiple of {step}"):
        draw(kit_name, style=style, fingers=fingers)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_too_many_gates_raise(kit_name):
    high = kits.load(kit_name).limits["mos_fingers"].high
    assert draw(kit_name, fingers=24, dummies=4).name
    with pytest.raises(ValueError, match=rf"fingers = 32 with dummies = 1 gives 66 gates, over {high:g}"):
        draw(kit_name, fingers=32, dummies=1)


# Source landing limits

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("parameter, limit", [("w", "pair_w"), ("bus_width", "stacked_bus_width")])
def test_landing_limit_inside_draws_and_past_raises(kit_name, parameter, limit):
    low, high = (getattr(kits.load(kit_name).limits[limit], end) for end in ("low", "high"))
    print(f"drew {draw(kit_name, **{parameter: low}).name}")
    past = round(low - 0.005, 3)
    with pytest.raises(ValueError, match=rf"^{parameter} = {past:g} is outside {low:g} to {high:g} on {kit_name}"):
        draw(kit_name, **{parameter: past})


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_landing_limits_follow_the_rules(kit_name):
    kit = kits.load(kit_name)
    cut = kit.cut("metal2", "metal3")
    landing = max(kit.rule(cut.above_enclosure), kit.rule(cut.above_endcap))
    narrowest = mos.row(kit, {"w": 1.0, "l": kit.limits["mos_l"].low}, 2).upper_width
    area = -(-kit.area("metal_area") // narrowest // 10) * 10
    assert kit.limits["pair_w"].low * 1000 == max(kit.rule(cut.size) + 2 * landing + 2 * kit.rule(cut.below_endcap), area)
    assert kit.limits["stacked_bus_width"].low * 1000 == least_length(kit, "metal1", "metal3")


# Dummies

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("dummies", [0, 1, pair.DUMMIES])
def test_dummies_inside_draw(kit_name, dummies):
    block = draw(kit_name, dummies=dummies)
    cards = [card for card in block.devices if card.split()[1:5] == ["S", "B", "S", "B"]]
    assert len(cards) == (1 if dummies else 0)
    if dummies:
        assert f"={2 * dummies}" in cards[0].split()[-1]


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("dummies", [-1, pair.DUMMIES + 1])
def test_dummies_past_raise(kit_name, dummies):
    with pytest.raises(ValueError, match=rf"dummies = {dummies} is outside 0 to {pair.DUMMIES}"):
        draw(kit_name, dummies=dummies)


@pytest.mark.parametrize("change, parameter", [({"style": "diagonal"}, "style"), ({"dummies": "one"}, "dummies"),
                                               ({"fingers": 8.0}, "fingers"), ({"colour": "red"}, "colour")])
def test_garbled_pair_raises(change, parameter):
    with pytest.raises(ValueError, match=parameter):
        draw("sg13g2", **change)


def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        pair.pair(kits.load("nokit"), values("sg13g2"))


# Order and symmetry

@pytest.mark.parametrize("style, gates", [("common_centroid", "ABBABAAB"), ("interdigitated", "ABABABAB")])
def test_order(style, gates):
    found, strips = pair.order({"fingers": 8, "style": style, "dummies": 1})
    units = "".join(gate for gate in found[1:-1:2])
    assert (found[0], found[-1]) == (None, None) and units == gates
    assert strips[:2] == ["S", "S"] and strips[-2:] == ["S", "S"]
    assert [strips[1 + 2 * index + 1] for index in range(8)] == ["D1" if unit == "A" else "D2" for unit in gates]


@pytest.mark.parametrize("style", list(pair.STYLES))
def test_source_strips_carry_equal_shares(style):
    gates, strips = pair.order({"fingers": 16, "style": style, "dummies": 2})
    loads = {"A": 0, "B": 0}
    for index, device in enumerate(gates):
        if device is None:
            continue
        for side in (index, index + 1):
            if strips[side] == "S":
                loads[device] += sum(1 for neighbour in (side - 1, side) if 0 <= neighbour < len(gates) and gates[neighbour])
    assert loads["A"] == loads["B"], loads


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("style", list(pair.STYLES))
def test_drains_see_equal_vias_and_straps(kit_name, style):
    block = draw(kit_name, style=style)
    kit, layout = block.kit, block.layout
    geometry = mos.row(kit, block.values, len(pair.order(block.values)[0]))
    _, nets = pair.order(block.values)
    vias = db.Region(block.cell.begin_shapes_rec(layout.find_layer(*kit.layers["via1"])))
    metal2 = db.Region(block.cell.begin_shapes_rec(layout.find_layer(*kit.layers["metal2"]))).merged()
    counts, straps = {"D1": [], "D2": []}, {"D1": [], "D2": []}
    for index, net in enumerate(nets):
        if net not in counts:
            continue
        centre, half = geometry.centre(index), geometry.upper_width // 2
        column = db.Region(db.Box(centre - half, -10**6, centre + half, 10**6))
        counts[net].append((vias & column).count())
        bus = block.shapes[net][1]
        straps[net].append(((metal2 & column) - db.Region(bus)).area())
    print(f"vias {counts}, strap areas {straps}")
    assert sorted(counts["D1"]) == sorted(counts["D2"])
    assert sorted(straps["D1"]) == sorted(straps["D2"])
