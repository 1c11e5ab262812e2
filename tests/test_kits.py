# Kit limits and parameter checks

import re

import klayout.db as db
import pytest

from hebrix import kits
from hebrix.kits.base import GRID_NM
from hebrix.kits.sg13g2 import KIT
from hebrix.primitives import mos, ring

MOS = {"kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 1}
RING = {"kind": "substrate", "width": 0.5, "inner_width": 4.0, "inner_height": 5.0}
DRAW = {"mos": mos.mos, "ring": ring.ring}
BASE = {"mos": MOS, "ring": RING}
KINDS = {"mos": ("nmos", "pmos"), "ring": ("substrate", "well")}
STEP = GRID_NM / 1000
RULE_SOURCE = re.compile(r"SG13G2 Layout Rules, (\d+(?:\.\d+)*) ([A-Za-z][A-Za-z0-9]*)\.([a-z][0-9]*)")


def polygon_count(block):
    layout = block.layout
    return sum(db.Region(block.cell.begin_shapes_rec(index)).count() for index in layout.layer_indexes())


def draw(primitive, kind, **change):
    return DRAW[primitive](KIT, {**BASE[primitive], "kind": kind, **change})


def names_value(message, parameter, value):
    return re.search(rf"(?<![\w]){re.escape(parameter)} = {re.escape(f'{value:g}')}(?![\w.])", message) is not None


def assert_draws(block):
    assert polygon_count(block) > 0, f"{block.name} has no shapes"


def edge_cases(limits):
    """Both ends of each limit for each kind, with the value one grid step or one finger past the end."""
    cases = []
    for limit_name, primitive, parameter in limits:
        limit = KIT.limits[limit_name]
        step = 1 if parameter == "fingers" else STEP
        for side, end, sign in (("low", limit.low, -1), ("high", limit.high, 1)):
            past = round(end + sign * step, 6)
            for kind in KINDS[primitive]:
                cases.append(pytest.param(primitive, kind, parameter, end, past, end, id=f"{primitive}-{kind}-{parameter}-{side}"))
    return cases


KIT_LIMITS = edge_cases([
    ("mos_l", "mos", "l"),
    ("mos_w", "mos", "w"),
    ("mos_fingers", "mos", "fingers"),
    ("ring_width", "ring", "width"),
    ("ring_width", "mos", "tie_width"),
])

INNER_LEAST = (2 * KIT.rule("diff_enclose_contact") + KIT.rule("contact_size")) / 1000
BUS_LEAST = KIT.rule("metal_width") / 1000
GENERATOR_LIMITS = [
    pytest.param("ring", kind, name, INNER_LEAST, round(INNER_LEAST - STEP, 6), INNER_LEAST, id=f"ring-{kind}-{name}-low")
    for name in ("inner_width", "inner_height") for kind in KINDS["ring"]
] + [
    pytest.param("mos", kind, "bus_width", BUS_LEAST, round(BUS_LEAST - STEP, 6), BUS_LEAST, id=f"mos-{kind}-bus_width-low")
    for kind in KINDS["mos"]
]

GRID_CASES = [
    pytest.param(primitive, KINDS[primitive][0], name, inside, round(inside - 0.001, 6), id=f"{primitive}-{name}")
    for primitive, name, inside in (
        ("mos", "w", 1.005), ("mos", "l", 0.135), ("mos", "tie_width", 0.505), ("mos", "bus_width", 1.005),
        ("ring", "width", 0.505), ("ring", "inner_width", 4.005), ("ring", "inner_height", 5.005),
    )
]


# Kit and generator limits

@pytest.mark.parametrize("primitive, kind, parameter, inside, past, end", KIT_LIMITS + GENERATOR_LIMITS)
def test_limit_inside_draws(primitive, kind, parameter, inside, past, end):
    assert_draws(draw(primitive, kind, **{parameter: inside}))


@pytest.mark.parametrize("primitive, kind, parameter, inside, past, end", KIT_LIMITS + GENERATOR_LIMITS)
def test_limit_past_raises(primitive, kind, parameter, inside, past, end):
    with pytest.raises(ValueError) as error:
        draw(primitive, kind, **{parameter: past})
    message = str(error.value)
    assert names_value(message, parameter, past), message
    assert re.search(rf"(?<![\w.]){re.escape(f'{end:g}')}(?![\w.])", message), message


def test_bus_width_limit_names_rule():
    with pytest.raises(ValueError, match=r"Mn\.a"):
        draw("mos", "nmos", bus_width=round(BUS_LEAST - STEP, 6))


@pytest.mark.parametrize("primitive, kind, parameter, inside, past", GRID_CASES)
def test_on_grid_draws(primitive, kind, parameter, inside, past):
    assert_draws(draw(primitive, kind, **{parameter: inside}))


@pytest.mark.parametrize("primitive, kind, parameter, inside, past", GRID_CASES)
def test_off_grid_raises(primitive, kind, parameter, inside, past):
    with pytest.raises(ValueError) as error:
        draw(primitive, kind, **{parameter: past})
    message = str(error.value)
    assert names_value(message, parameter, past), message
    assert f"{GRID_NM} nm grid" in message, message


def test_sub_nanometre_length_raises():
    with pytest.raises(ValueError, match=r"\bw = "):
        draw("mos", "nmos", w=1.0001)


# Kit names

def test_known_kit_loads():
    assert kits.load("sg13g2") is KIT


def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        kits.load("nokit")


# Garbled parameter sets

def without(values, key):
    return {name: value for name, value in values.items() if name != key}


GARBLED = [
    pytest.param("mos", {**MOS, "colour": "red"}, "colour", id="mos-unknown-key"),
    pytest.param("ring", {**RING, "depth": 1.0}, "depth", id="ring-unknown-key"),
    *[pytest.param("mos", without(MOS, key), key, id=f"mos-missing-{key}") for key in MOS],
    *[pytest.param("ring", without(RING, key), key, id=f"ring-missing-{key}") for key in RING],
    pytest.param("mos", {**MOS, "w": "1.0"}, "w", id="mos-string-w"),
    pytest.param("mos", {**MOS, "l": "min"}, "l", id="mos-string-l"),
    pytest.param("mos", {**MOS, "fingers": "4"}, "fingers", id="mos-string-fingers"),
    pytest.param("mos", {**MOS, "bus_width": "wide"}, "bus_width", id="mos-string-bus_width"),
    pytest.param("ring", {**RING, "width": "0.5"}, "width", id="ring-string-width"),
    pytest.param("ring", {**RING, "net": 5}, "net", id="ring-number-net"),
    pytest.param("mos", {**MOS, "fingers": True}, "fingers", id="mos-bool-fingers"),
    pytest.param("mos", {**MOS, "w": True}, "w", id="mos-bool-w"),
    pytest.param("mos", {**MOS, "fingers": 4.0}, "fingers", id="mos-float-fingers"),
    pytest.param("mos", {**MOS, "kind": "jfet"}, "kind", id="mos-kind-jfet"),
    pytest.param("mos", {**MOS, "gate": "three"}, "gate", id="mos-gate-three"),
    pytest.param("ring", {**RING, "kind": "jfet"}, "kind", id="ring-kind-jfet"),
    pytest.param("mos", {**MOS, "w": float("nan")}, "w", id="mos-nan-w"),
    pytest.param("mos", {**MOS, "l": float("nan")}, "l", id="mos-nan-l"),
    pytest.param("mos", {**MOS, "bus_width": float("nan")}, "bus_width", id="mos-nan-bus_width"),
    pytest.param("ring", {**RING, "inner_width": float("nan")}, "inner_width", id="ring-nan-inner_width"),
    pytest.param("mos", {**MOS, "w": float("inf")}, "w", id="mos-inf-w"),
]


@pytest.mark.parametrize("primitive, values, parameter", GARBLED)
def test_garbled_parameter_raises(primitive, values, parameter):
    with pytest.raises(ValueError) as error:
        DRAW[primitive](KIT, values)
    assert re.search(rf"(?<![\w]){re.escape(parameter)}(?![\w])", str(error.value)), str(error.value)


@pytest.mark.parametrize("primitive", DRAW)
@pytest.mark.parametrize("given", [list(MOS.items()), "kind=nmos", None, 1.0], ids=["list", "string", "none", "number"])
def test_parameter_set_not_a_table_raises(primitive, given):
    with pytest.raises(ValueError, match="table"):
        DRAW[primitive](KIT, given)


# Rule sources

@pytest.mark.parametrize("name", KIT.rules)
def test_rule_names_source(name):
    source = KIT.rules[name].source
    assert RULE_SOURCE.fullmatch(source), f"{name}: {source!r}"


def test_rule_family_keeps_one_section():
    sections = {}
    for rule in KIT.rules.values():
        section, family, _ = RULE_SOURCE.fullmatch(rule.source).groups()
        sections.setdefault(family, set()).add(section)
    assert {family: found for family, found in sections.items() if len(found) > 1} == {}
