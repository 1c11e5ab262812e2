# Cascoded mirror generator

import re

import pytest

from hebrix import kits
from hebrix.primitives import mirror

KIT_NAMES = ("sg13g2", "sky130a")
GRID = 0.005
PORTS = ["IN", "OUT", "CASC", "S", "B"]
SIZES = {"w": "mos_w", "l": "mos_l", "cascode_w": "mos_w", "cascode_l": "mos_l"}


def values(**change):
    given = {"kind": "nmos", "w": 2.0, "l": 1.0, "ratio": 4, "cascode_w": 2.0, "cascode_l": 0.5, **change}
    return {key: value for key, value in given.items() if value is not None}


def draw(kit_name, **change):
    block = mirror.mirror(kits.load(kit_name), values(**change))
    print(f"drew {block.name}")
    return block


def refuse(kit_name, pattern, **change):
    with pytest.raises(ValueError, match=pattern) as raised:
        draw(kit_name, **change)
    print(f"refused {change}: {raised.value}")


def cards(block):
    """Each netlist card as (nets, model, total width, length, fingers), by name."""
    found = {}
    for card in block.devices:
        name, *nets, model = card.split()[:6]
        sizes = dict(word.split("=") for word in card.split()[6:])
        fingers = [int(sizes[key]) for key in ("ng", "nf") if key in sizes]
        assert len(fingers) == 1, f"{name} gives no single finger count: {card}"
        found[name] = (nets, model, float(sizes["w"].removesuffix("u")), float(sizes["l"].removesuffix("u")), fingers[0])
    return found


# Ratio

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("ratio", [1, mirror.RATIO])
def test_ratio_inside_draws(kit_name, ratio):
    found = cards(draw(kit_name, ratio=ratio))
    assert found["XM2"][4] == found["XM4"][4] == 2 * ratio


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("ratio", [0, mirror.RATIO + 1])
def test_ratio_past_raises(kit_name, ratio):
    refuse(kit_name, rf"ratio = {ratio} is outside 1 to {mirror.RATIO}", ratio=ratio)


# Dummies

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("dummies", [0, mirror.DUMMIES])
def test_dummies_inside_draw(kit_name, dummies):
    found = cards(draw(kit_name, dummies=dummies))
    assert ("XM5" in found) == bool(dummies)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("dummies", [-1, mirror.DUMMIES + 1])
def test_dummies_past_raise(kit_name, dummies):
    refuse(kit_name, rf"dummies = {dummies} is outside 0 to {mirror.DUMMIES}", dummies=dummies)


# Gates in the mirror row

@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_largest_mirror_fits_the_kit(kit_name):
    high = kits.load(kit_name).limits["mos_fingers"].high
    found = cards(draw(kit_name, ratio=mirror.RATIO, dummies=mirror.DUMMIES))
    gates = sum(found[name][4] for name in ("XM1", "XM2", "XM5"))
    print(f"{gates} gates in the row, {high:g} allowed")
    assert gates == 2 * (1 + mirror.RATIO) + 2 * mirror.DUMMIES <= high


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_too_many_gates_raise(kit_name, monkeypatch):
    # Lift the generator's ratio limit, since at ratio 16 with 4 dummies a side the row holds only 42 of the kit's 64 gates
    high = int(kits.load(kit_name).limits["mos_fingers"].high)
    ratio = high // 2 - 1
    monkeypatch.setattr(mirror, "RATIO", ratio)
    found = cards(draw(kit_name, ratio=ratio, dummies=0))
    assert sum(found[name][4] for name in ("XM1", "XM2")) == high
    refuse(kit_name, rf"(?=.*\bratio = {ratio}\b)(?=.*\bdummies = 1\b).*\b{high}\b", ratio=ratio, dummies=1)


# Unit and cascode sizes

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("device", ["unit", "cascode"])
@pytest.mark.parametrize("end", ["low", "high"])
def test_sizes_at_limits_draw(kit_name, device, end):
    kit = kits.load(kit_name)
    w, l = (getattr(kit.limits[limit], end) for limit in ("mos_w", "mos_l"))
    keys = ("w", "l") if device == "unit" else ("cascode_w", "cascode_l")
    found = cards(draw(kit_name, **dict(zip(keys, (w, l)))))
    name = "XM2" if device == "unit" else "XM4"
    assert found[name][2] == pytest.approx(2 * 4 * w) and found[name][3] == pytest.approx(l)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("key", list(SIZES))
@pytest.mark.parametrize("end", ["low", "high"])
def test_sizes_past_limits_raise(kit_name, key, end):
    limit = kits.load(kit_name).limits[SIZES[key]]
    value = round(limit.low - GRID if end == "low" else limit.high + GRID, 3)
    refuse(kit_name, rf"^{key} = {value:g} is outside {limit.low:g} to {limit.high:g} on {kit_name}", **{key: value})


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_bus_width_for_the_metal3_lane(kit_name):
    limit = kits.load(kit_name).limits["stacked_bus_width"]
    draw(kit_name, bus_width=limit.low)
    past = round(limit.low - GRID, 3)
    refuse(kit_name, rf"^bus_width = {past:g} is outside {limit.low:g} to {limit.high:g} on {kit_name}", bus_width=past)


# Kit

def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        mirror.mirror(kits.load("nokit"), values())


# Garbled parameter sets

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("change, pattern", [
    pytest.param({"colour": "red"}, "unknown parameter 'colour'", id="unknown_key"),
    pytest.param({"ratio": None}, "parameter 'ratio' is missing", id="missing_ratio"),
    pytest.param({"cascode_l": None}, "parameter 'cascode_l' is missing", id="missing_cascode_l"),
    pytest.param({"kind": None}, "parameter 'kind' is missing", id="missing_kind"),
    pytest.param({"w": "2"}, "w = '2'", id="string_w"),
    pytest.param({"cascode_l": "0.5u"}, "cascode_l = '0.5u'", id="string_cascode_l"),
    pytest.param({"ratio": "four"}, "ratio = 'four'", id="string_ratio"),
    pytest.param({"ratio": 4.0}, "ratio = 4.0", id="float_ratio"),
    pytest.param({"dummies": 1.0}, "dummies = 1.0", id="float_dummies"),
    pytest.param({"ratio": True}, "ratio = True", id="bool_ratio"),
    pytest.param({"dummies": False}, "dummies = False", id="bool_dummies"),
    pytest.param({"cascode_w": True}, "cascode_w = True", id="bool_cascode_w"),
    pytest.param({"kind": "npn"}, "kind = 'npn'", id="unknown_kind"),
    pytest.param({"w": 2.001}, "w = 2.001", id="off_grid_w"),
    pytest.param({"cascode_w": 2.001}, "cascode_w = 2.001", id="off_grid_cascode_w"),
])
def test_garbled_mirror_raises(kit_name, change, pattern):
    refuse(kit_name, rf"(^|\W){re.escape(pattern)}", **change)


def test_parameters_not_a_table_raise():
    with pytest.raises(ValueError, match="must be a table"):
        mirror.mirror(kits.load("sg13g2"), [("ratio", 4)])


# Netlist cards

@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_ports_in_order(kit_name, kind):
    assert draw(kit_name, kind=kind).ports == PORTS


@pytest.mark.parametrize("kit_name", KIT_NAMES)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("change", [
    pytest.param({}, id="bench"),
    pytest.param({"ratio": 1, "dummies": 0}, id="smallest"),
    pytest.param({"ratio": 16, "dummies": 4, "w": 0.5, "cascode_l": 2.0}, id="largest"),
    pytest.param({"ratio": 6, "dummies": 3, "w": 9.995, "l": 0.355, "cascode_w": 7.005, "cascode_l": 1.15}, id="fine_grid"),
])
def test_cards_carry_total_widths_and_fingers(kit_name, kind, change):
    block = draw(kit_name, kind=kind, **change)
    given, model = block.values, kits.load(kit_name).devices[kind]
    ratio, dummies = given["ratio"], given["dummies"]
    w, l, cascode_w, cascode_l = (given[key] for key in ("w", "l", "cascode_w", "cascode_l"))
    expected = {
        "XM1": (["X1", "IN", "S", "B"], model, 2 * w, l, 2),
        "XM2": (["X2", "IN", "S", "B"], model, 2 * w * ratio, l, 2 * ratio),
        "XM3": (["IN", "CASC", "X1", "B"], model, 2 * cascode_w, cascode_l, 2),
        "XM4": (["OUT", "CASC", "X2", "B"], model, 2 * cascode_w * ratio, cascode_l, 2 * ratio),
    }
    if dummies:
        expected["XM5"] = (["S", "IN", "S", "B"], model, 2 * w * dummies, l, 2 * dummies)
    found = cards(block)
    assert sorted(found) == sorted(expected)

    # Compare widths and lengths to half a nanometre
    for name, (nets, card_model, width, length, fingers) in expected.items():
        print(f"{name}: {found[name]}")
        assert found[name][:2] == (nets, card_model), name
        assert found[name][2] == pytest.approx(width, abs=5e-4), f"{name} total width"
        assert found[name][3] == pytest.approx(length, abs=5e-4), f"{name} length"
        assert found[name][4] == fingers, f"{name} fingers"


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_no_dummy_card_without_dummies(kit_name):
    block = draw(kit_name, dummies=0)
    assert [card.split()[0] for card in block.devices] == ["XM1", "XM2", "XM3", "XM4"]
