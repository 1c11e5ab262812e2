# Kit limits and parameter checks

import re

import klayout.db as db
import pytest

from hebrix import kits
from hebrix.kits import sg13g2, sky130a
from hebrix.kits.base import GRID_NM
from hebrix.primitives import mos, ring

KITS = {"sg13g2": sg13g2.KIT, "sky130a": sky130a.KIT}
SHORTEST = {name: kit.limits["mos_l"].low for name, kit in KITS.items()}
DRAW = {"mos": mos.mos, "ring": ring.ring}
KINDS = {"mos": ("nmos", "pmos"), "ring": ("substrate", "well")}
STEP = GRID_NM / 1000
RING = {"kind": "substrate", "width": 0.5, "inner_width": 4.0, "inner_height": 5.0}
RULE_SOURCES = {
    "sg13g2": re.compile(r"SG13G2 Layout Rules, (?:(\d+(?:\.\d+)*) )?([A-Za-z][A-Za-z0-9]*)\.([a-z][0-9]*R?)"),
    "sky130a": re.compile(r"SKY130 Periphery Rules, ([a-z][a-z0-9]*)\.([0-9][a-z0-9]*)(?: with [a-z][a-z0-9]*\.[0-9][a-z0-9]*)?|"
                          r"SKY130 Periphery Rules, (LU)\.([0-9]+)"),
}


def base(kit_name, primitive):
    if primitive == "ring":
        return dict(RING)
    return {"kind": "nmos", "w": 1.0, "l": SHORTEST[kit_name], "fingers": 1}


def polygon_count(block):
    layout = block.layout
    return sum(db.Region(block.cell.begin_shapes_rec(index)).count() for index in layout.layer_indexes())


def draw(kit_name, primitive, kind, **change):
    return DRAW[primitive](KITS[kit_name], {**base(kit_name, primitive), "kind": kind, **change})


def names_value(message, parameter, value):
    return re.search(rf"(?<![\w]){re.escape(parameter)} = {re.escape(f'{value:g}')}(?![\w.])", message) is not None


def assert_draws(block):
    assert polygon_count(block) > 0, f"{block.name} has no shapes"


def edge_cases(limits):
    """Both ends of each limit for each kit and kind, with the value one grid step or one finger past the end."""
    cases = []
    for kit_name, kit in KITS.items():
        for limit_name, primitive, parameter in limits:
            limit = kit.limits[limit_name]
            step = 1 if parameter == "fingers" else STEP
            for side, end, sign in (("low", limit.low, -1), ("high", limit.high, 1)):
                past = round(end + sign * step, 6)
                for kind in KINDS[primitive]:
                    cases.append(pytest.param(kit_name, primitive, kind, parameter, end, past, end,
                                              id=f"{kit_name}-{primitive}-{kind}-{parameter}-{side}"))
    return cases


# The least inner side by hand: a contact with Cnt.c on SG13G2's well ring, pSD.b inside pSD.c1 on its substrate ring,
# and nsd.2 or psd.2 inside nsd.5b or psd.5b on SKY130A
INNER_LEAST = {("sg13g2", "substrate"): 0.37, ("sg13g2", "well"): 0.30, ("sky130a", "substrate"): 0.63, ("sky130a", "well"): 0.63}


def bus_least(kit):
    return kit.rule("metal_width") / 1000


KIT_LIMITS = edge_cases([
    ("mos_l", "mos", "l"),
    ("mos_w", "mos", "w"),
    ("mos_fingers", "mos", "fingers"),
    ("ring_width", "ring", "width"),
    ("ring_width", "mos", "tie_width"),
    ("bus_width", "mos", "bus_width"),
])

GENERATOR_LIMITS = [
    pytest.param(kit_name, "ring", kind, name, INNER_LEAST[kit_name, kind], round(INNER_LEAST[kit_name, kind] - STEP, 6),
                 INNER_LEAST[kit_name, kind], id=f"{kit_name}-ring-{kind}-{name}-low")
    for kit_name in KITS for name in ("inner_width", "inner_height") for kind in KINDS["ring"]
]

GRID_CASES = [
    pytest.param(kit_name, primitive, KINDS[primitive][0], name, inside, round(inside - 0.001, 6), id=f"{kit_name}-{primitive}-{name}")
    for kit_name in KITS
    for primitive, name, inside in (
        ("mos", "w", 1.005), ("mos", "l", 0.155), ("mos", "tie_width", 0.505), ("mos", "bus_width", 1.005),
        ("ring", "width", 0.505), ("ring", "inner_width", 4.005), ("ring", "inner_height", 5.005),
    )
]


# Kit and generator limits

@pytest.mark.parametrize("kit_name, primitive, kind, parameter, inside, past, end", KIT_LIMITS + GENERATOR_LIMITS)
def test_limit_inside_draws(kit_name, primitive, kind, parameter, inside, past, end):
    assert_draws(draw(kit_name, primitive, kind, **{parameter: inside}))


@pytest.mark.parametrize("kit_name, primitive, kind, parameter, inside, past, end", KIT_LIMITS + GENERATOR_LIMITS)
def test_limit_past_raises(kit_name, primitive, kind, parameter, inside, past, end):
    with pytest.raises(ValueError) as error:
        draw(kit_name, primitive, kind, **{parameter: past})
    message = str(error.value)
    assert names_value(message, parameter, past), message
    assert re.search(rf"(?<![\w.]){re.escape(f'{end:g}')}(?![\w.])", message), message


@pytest.mark.parametrize("kit_name, rule", [("sg13g2", r"Mn\.a"), ("sky130a", r"m2\.1")])
def test_bus_width_limit_names_rule(kit_name, rule):
    with pytest.raises(ValueError, match=rule):
        draw(kit_name, "mos", "nmos", bus_width=round(bus_least(KITS[kit_name]) - STEP, 6))


def test_sg13g2_length_past_sky130_limit_raises():
    with pytest.raises(ValueError) as error:
        draw("sky130a", "mos", "nmos", l=SHORTEST["sg13g2"])
    message = str(error.value)
    assert names_value(message, "l", SHORTEST["sg13g2"]) and "0.15" in message and "sky130a" in message, message


@pytest.mark.parametrize("kit_name, primitive, kind, parameter, inside, past", GRID_CASES)
def test_on_grid_draws(kit_name, primitive, kind, parameter, inside, past):
    assert_draws(draw(kit_name, primitive, kind, **{parameter: inside}))


@pytest.mark.parametrize("kit_name, primitive, kind, parameter, inside, past", GRID_CASES)
def test_off_grid_raises(kit_name, primitive, kind, parameter, inside, past):
    with pytest.raises(ValueError) as error:
        draw(kit_name, primitive, kind, **{parameter: past})
    message = str(error.value)
    assert names_value(message, parameter, past), message
    assert f"{GRID_NM} nm grid" in message, message


@pytest.mark.parametrize("kit_name", KITS)
def test_sub_nanometre_length_raises(kit_name):
    with pytest.raises(ValueError, match=r"\bw = "):
        draw(kit_name, "mos", "nmos", w=1.0001)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("columns", [0, 4])
def test_contact_columns_outside_choices_raise(kit_name, columns):
    with pytest.raises(ValueError, match=rf"columns = {columns}\b"):
        draw(kit_name, "mos", "nmos", columns=columns)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("columns", [1, 3])
def test_contact_columns_at_choices_draw(kit_name, columns):
    assert_draws(draw(kit_name, "mos", "nmos", columns=columns))


# Kit names

@pytest.mark.parametrize("alias, kit_name", [("sg13g2", "sg13g2"), ("ihp-sg13g2", "sg13g2"), ("sky130a", "sky130a"), ("sky130", "sky130a")])
def test_known_kit_loads(alias, kit_name):
    assert kits.load(alias) is KITS[kit_name]


def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        kits.load("nokit")


# Garbled parameter sets

def without(values, key):
    return {name: value for name, value in values.items() if name != key}


def garbled(kit_name):
    mos_values, ring_values = base(kit_name, "mos"), base(kit_name, "ring")
    cases = [
        ("mos", {**mos_values, "colour": "red"}, "colour", "mos-unknown-key"),
        ("ring", {**ring_values, "depth": 1.0}, "depth", "ring-unknown-key"),
        *[("mos", without(mos_values, key), key, f"mos-missing-{key}") for key in mos_values],
        *[("ring", without(ring_values, key), key, f"ring-missing-{key}") for key in ring_values],
        ("mos", {**mos_values, "w": "1.0"}, "w", "mos-string-w"),
        ("mos", {**mos_values, "l": "min"}, "l", "mos-string-l"),
        ("mos", {**mos_values, "fingers": "4"}, "fingers", "mos-string-fingers"),
        ("mos", {**mos_values, "bus_width": "wide"}, "bus_width", "mos-string-bus_width"),
        ("mos", {**mos_values, "columns": "two"}, "columns", "mos-string-columns"),
        ("ring", {**ring_values, "width": "0.5"}, "width", "ring-string-width"),
        ("ring", {**ring_values, "net": 5}, "net", "ring-number-net"),
        ("mos", {**mos_values, "fingers": True}, "fingers", "mos-bool-fingers"),
        ("mos", {**mos_values, "w": True}, "w", "mos-bool-w"),
        ("mos", {**mos_values, "fingers": 4.0}, "fingers", "mos-float-fingers"),
        ("mos", {**mos_values, "kind": "jfet"}, "kind", "mos-kind-jfet"),
        ("mos", {**mos_values, "gate": "three"}, "gate", "mos-gate-three"),
        ("ring", {**ring_values, "kind": "jfet"}, "kind", "ring-kind-jfet"),
        ("mos", {**mos_values, "w": float("nan")}, "w", "mos-nan-w"),
        ("mos", {**mos_values, "l": float("nan")}, "l", "mos-nan-l"),
        ("mos", {**mos_values, "bus_width": float("nan")}, "bus_width", "mos-nan-bus_width"),
        ("ring", {**ring_values, "inner_width": float("nan")}, "inner_width", "ring-nan-inner_width"),
        ("mos", {**mos_values, "w": float("inf")}, "w", "mos-inf-w"),
    ]
    return [pytest.param(kit_name, primitive, values, parameter, id=f"{kit_name}-{name}") for primitive, values, parameter, name in cases]


@pytest.mark.parametrize("kit_name, primitive, values, parameter", [case for kit_name in KITS for case in garbled(kit_name)])
def test_garbled_parameter_raises(kit_name, primitive, values, parameter):
    with pytest.raises(ValueError) as error:
        DRAW[primitive](KITS[kit_name], values)
    assert re.search(rf"(?<![\w]){re.escape(parameter)}(?![\w])", str(error.value)), str(error.value)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("primitive", DRAW)
@pytest.mark.parametrize("given", [[("kind", "nmos")], "kind=nmos", None, 1.0], ids=["list", "string", "none", "number"])
def test_parameter_set_not_a_table_raises(kit_name, primitive, given):
    with pytest.raises(ValueError, match="table"):
        DRAW[primitive](KITS[kit_name], given)


# Rule sources

@pytest.mark.parametrize("kit_name, name", [(kit_name, name) for kit_name, kit in KITS.items() for name in kit.rules])
def test_rule_names_source(kit_name, name):
    source = KITS[kit_name].rules[name].source
    assert RULE_SOURCES[kit_name].fullmatch(source), f"{name}: {source!r}"


def test_sg13g2_rule_family_keeps_one_section():
    sections = {}
    for rule in sg13g2.KIT.rules.values():
        section, family, _ = RULE_SOURCES["sg13g2"].fullmatch(rule.source).groups()
        sections.setdefault(family, set()).add(section)
    assert {family: found for family, found in sections.items() if len(found) > 1} == {}


@pytest.mark.parametrize("kit_name", KITS)
def test_kit_cuts_name_known_rules(kit_name):
    kit = KITS[kit_name]
    for cut in kit.cuts:
        for field in ("size", "space", "below_enclosure", "below_endcap", "above_enclosure", "above_endcap"):
            assert getattr(cut, field) in kit.rules, f"{cut.layer} {field}"
        assert cut.layer in kit.layers and cut.below in kit.layers and cut.above in kit.layers


# Wide-metal spacing

WIDE = [(kit_name, layer, index) for kit_name, kit in KITS.items() for layer, rules in kit.wide.items() for index in range(len(rules))]


@pytest.mark.parametrize("kit_name, layer, index", WIDE)
def test_wide_rule_names_source(kit_name, layer, index):
    rule = KITS[kit_name].wide[layer][index]
    assert RULE_SOURCES[kit_name].fullmatch(rule.source), f"{layer}: {rule.source!r}"
    assert layer in KITS[kit_name].layers


@pytest.mark.parametrize("kit_name, layer, index", WIDE)
def test_wide_space_starts_just_past_width_and_run(kit_name, layer, index):
    kit = KITS[kit_name]
    width, run, space = kit.wide[layer][index].nm
    assert kit.space(layer, width + 5, run + 5) >= space
    assert kit.space(layer, width, run + 5) < space or index > 0 and kit.wide[layer][index - 1].nm[2] >= space
    assert kit.space(layer, width + 5, run) < space or run == 0 and kit.space(layer, width + 5, 0) < space


@pytest.mark.parametrize("kit_name, layer", [("sg13g2", "metal2"), ("sg13g2", "metal1"), ("sky130a", "metal2"), ("sky130a", "metal3")])
def test_widest_line_keeps_its_space(kit_name, layer):
    kit = KITS[kit_name]
    for pitch in range(400, 12000, 35):
        for run in (500, 5000, 20000):
            width = kit.widest(layer, pitch, run)
            assert width + kit.space(layer, width, run) <= pitch, (pitch, run, width)
            assert width + 10 + kit.space(layer, width + 10, run) > pitch, (pitch, run, width)


def test_widest_line_by_hand():
    kit = KITS["sg13g2"]
    assert kit.widest("metal2", 880, 5000) == 640
    assert kit.widest("metal2", 880, 800) == 670
    assert kit.widest("metal2", 10380, 10000) == 10140
    assert kit.widest("metal2", 10380, 10010) == 10000
    assert KITS["sky130a"].widest("metal2", 3280, 1000) == 3000
    assert KITS["sky130a"].widest("metal2", 3780, 1000) == 3500


@pytest.mark.parametrize("kit_name", KITS)
def test_widest_line_on_too_narrow_pitch_raises(kit_name):
    with pytest.raises(ValueError, match="pitch"):
        KITS[kit_name].widest("metal2", 100, 1000)


# Resistor heads

def test_resistor_head_styles():
    assert KITS["sg13g2"].resistor_head == "contact_bar"
    assert KITS["sky130a"].resistor_head == "slot"


def test_every_sky130_resistor_width_has_slots_that_fit():
    kit = KITS["sky130a"]
    size, gap = kit.rule("slot_width"), kit.rule("slot_space")
    assert sorted(kit.resistor_slots) == sorted(kit.nm("w", width) for width in kit.resistor_widths)
    for width, count in kit.resistor_slots.items():
        span = count * size + (count - 1) * gap
        print(f"{width} nm body takes {count} slots over {span} nm")
        assert count >= 1 and span <= width


# Holes inside a ring

def test_sweep_well_ring_with_a_narrow_inside_raises():
    given = {"kind": "well", "width": 2.83, "inner_width": 0.6, "inner_height": 7.9}
    with pytest.raises(ValueError, match=r"^inner_width = 0\.6 is under 0\.63 um for a well ring on sky130a "
                                         r"\(SKY130 Periphery Rules, nsd\.2 .*nsd\.5b"):
        ring.ring(KITS["sky130a"], given)


@pytest.mark.parametrize("kit_name, kind, rule", [
    ("sg13g2", "substrate", r"pSD\.b"), ("sky130a", "substrate", r"psd\.2"), ("sky130a", "well", r"nsd\.2"), ("sg13g2", "well", r"Cnt\.a"),
])
def test_least_inner_names_its_rule(kit_name, kind, rule):
    past = round(INNER_LEAST[kit_name, kind] - STEP, 6)
    print(f"{kit_name} {kind}: inner_width = {past:g}")
    with pytest.raises(ValueError, match=rule):
        draw(kit_name, "ring", kind, inner_width=past)


# Enclosed areas on SG13G2 by hand: Act.e holds 0.15 um² inside the tap, and pSD.l 0.25 um² inside the substrate ring's
# pSD, whose hole is 0.03 um smaller on each side
ENCLOSED = [
    ("substrate", 0.37, 0.87, None),
    ("substrate", 0.87, 0.37, None),
    ("substrate", 0.37, 0.865, (0.865, 0.87, r"pSD\.l")),
    ("substrate", 0.865, 0.37, (0.37, 0.375, r"pSD\.l")),
    ("well", 0.3, 0.5, None),
    ("well", 0.5, 0.3, None),
    ("well", 0.3, 0.495, (0.495, 0.5, r"Act\.e")),
    ("well", 0.495, 0.3, (0.3, 0.305, r"Act\.e")),
]


@pytest.mark.parametrize("kind, inner_width, inner_height, refused", ENCLOSED)
def test_sg13g2_ring_keeps_the_enclosed_areas(kind, inner_width, inner_height, refused):
    print(f"{kind} ring of {inner_width:g} by {inner_height:g} um")
    if refused is None:
        assert_draws(draw("sg13g2", "ring", kind, inner_width=inner_width, inner_height=inner_height))
        return
    height, least, rule = refused
    with pytest.raises(ValueError, match=rf"^inner_height = {height:g} is under {least:g} um with inner_width = {inner_width:g} "
                                         rf"for a {kind} ring on sg13g2, .*{rule}"):
        draw("sg13g2", "ring", kind, inner_width=inner_width, inner_height=inner_height)


@pytest.mark.parametrize("kind", KINDS["ring"])
def test_sky130a_least_square_inside_draws(kind):
    least = INNER_LEAST["sky130a", kind]
    assert_draws(draw("sky130a", "ring", kind, inner_width=least, inner_height=least))
