# Resistor network check

import re
from pathlib import Path

import pytest

from hebrix import network, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GROUPS = CASES / "network_groups.spice"
GROUPS_EXTRACTED = CASES / "network_groups_extracted.spice"
UNEQUAL = CASES / "network_unequal.spice"
SKY130 = CASES / "network_sky130.spice"
SKY130_EXTRACTED = CASES / "network_sky130_extracted.spice"
GROUP_ENDS = [("A1", "B1"), ("A2", "B2")]

# One rppd of w = 1 and l = 5 or 15, schematic and with postsim, from the model formula by hand
RPPD_5 = 260 * 5 / 1.012 + 70
RPPD_15 = 260 * 15 / 1.012 + 70
RPPD_5_POSTSIM = RPPD_5 - 9

# One res_xhigh_po_0p35 of l = 5, with We = 0.35 - 0.056 - 0.0672 * 0.34
XHIGH_WIDTH = 0.35 - 0.056 - 0.0672 * 0.34
XHIGH_0P35 = 2000 * (5 - 0.0592) / XHIGH_WIDTH + 2 * 188.2 / (XHIGH_WIDTH + 1.41)


def variant(folder, case, changes, name="case.spice"):
    """A copy of a case in folder with each old text, which must occur, replaced by its new one."""
    text = case.read_text()
    for old, new in changes:
        assert old in text, f"{old!r} is not in {case.name}"
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def show(comparison):
    for pair in comparison.pairs:
        print(f"{pair.ends[0]} to {pair.ends[1]}: schematic {pair.schematic:.6f}, extracted {pair.extracted:.6f}, error {100 * pair.error:+.4f} %")
    print("failures:", comparison.failures or "none")


# Unit values

@pytest.mark.parametrize("w, ohms", [(0.5, 2679.1), (1.0, 1354.6), (2.0, 681.1)])
def test_rppd_unit_matches_model_table(w, ohms):
    found = network.unit_resistance("sg13g2", "rppd", w, 5.0)
    print(f"rppd w={w} l=5: {found:.2f} ohm against {ohms}")
    assert found == pytest.approx(ohms, abs=0.05)


def test_rppd_postsim_takes_the_contact_off_each_end():
    found = network.unit_resistance("sg13g2", "rppd", 1.0, 5.0, postsim=True)
    print(f"rppd w=1 l=5 postsim=1: {found:.4f} ohm")
    assert found == pytest.approx(RPPD_5_POSTSIM, rel=1e-12)
    assert network.unit_resistance("sg13g2", "rppd", 0.5, 5.0) - network.unit_resistance("sg13g2", "rppd", 0.5, 5.0, True) == pytest.approx(18.0)


@pytest.mark.parametrize("name, ohms", [("0p35", 36667), ("0p69", 15770), ("1p41", 7434), ("2p85", 3626), ("5p73", 1795)])
def test_xhigh_unit_matches_model_table(name, ohms):
    found = network.unit_resistance("sky130a", f"sky130_fd_pr__res_xhigh_po_{name}", None, 5.0)
    print(f"res_xhigh_po_{name} l=5: {found:.1f} ohm against {ohms}")
    assert found == pytest.approx(ohms, abs=0.5)


def test_xhigh_generic_name_equals_the_named_width():
    generic = network.unit_resistance("sky130", "sky130_fd_pr__res_xhigh_po", 0.35, 5.0)
    named = network.unit_resistance("sky130a", "SKY130_FD_PR__RES_XHIGH_PO_0P35", None, 5.0)
    print(f"generic {generic:.4f}, named {named:.4f}, by hand {XHIGH_0P35:.4f}")
    assert generic == named == pytest.approx(XHIGH_0P35, rel=1e-12)


@pytest.mark.parametrize("kit, model, w, l, postsim", [
    ("sky130a", "rppd", 1.0, 5.0, False),
    ("sg13g2", "sky130_fd_pr__res_xhigh_po_0p35", None, 5.0, False),
    ("nokit", "rppd", 1.0, 5.0, False),
    ("sg13g2", "rhigh", 1.0, 5.0, False),
    ("sky130a", "sky130_fd_pr__res_xhigh_po_0p35", None, 5.0, True),
    ("sky130a", "sky130_fd_pr__res_xhigh_po_0p35", 0.69, 5.0, False),
    ("sky130a", "sky130_fd_pr__res_xhigh_po", None, 5.0, False),
    ("sky130a", "sky130_fd_pr__res_xhigh_po_0p35", None, 0.05, False),
    ("sg13g2", "rppd", 1.0, 0.0, False),
])
def test_unit_refusals(kit, model, w, l, postsim):
    with pytest.raises(network.NetworkError) as error:
        network.unit_resistance(kit, model, w, l, postsim)
    print(error.value)


# Reading

def test_card_forms():
    found = network.read(CASES / "network_syntax.spice")
    print(found)
    assert (found.cell, found.ports) == ("network_syntax", ("a1", "b1", "b"))
    assert [(unit.name, unit.ends, unit.w, unit.l) for unit in found.units] == [
        ("XR1", ("a1", "mid"), 1.0, 5.0), ("XR2", ("mid", "b1"), 1.0, 5.0)]
    assert [(wire.ends, wire.ohms) for wire in found.wires] == [(("a1", "b1"), 1e6)]
    assert found.ignored == {"x": 2, "c": 1, "d": 1, ".param": 1}
    ohms = network.resistance(found, "A1", "B1")
    print(f"A1 to B1: {ohms:.6f} ohm")
    assert ohms == pytest.approx(1 / (1 / (2 * RPPD_5) + 1e-6), rel=1e-12)


def test_xhigh_sizes_are_um_and_the_name_gives_w():
    found = network.read(SKY130)
    print(found.units)
    assert [unit.size for unit in found.units] == [("sky130_fd_pr__res_xhigh_po", 0.35, 5.0)] * 2


@pytest.mark.parametrize("case, old, new", [
    (GROUPS, "XR1 A1 mid B rppd w=1u l=5u", "XR1 A1 mid B rppd w=1u l=5"),
    (SKY130, "XR1 A1 mid B sky130_fd_pr__res_xhigh_po_0p35 L=5", "XR1 A1 mid B sky130_fd_pr__res_xhigh_po_0p35 L=5u"),
])
def test_size_in_the_wrong_unit_fails(tmp_path, case, old, new):
    with pytest.raises(network.NetworkError) as error:
        network.read(variant(tmp_path, case, [(old, new)]))
    print(error.value)
    assert ":3:" in str(error.value)


def test_multiplier_is_parallel_units(tmp_path):
    path = variant(tmp_path, GROUPS, [("XR3 A2 B2 B rppd w=1u l=5u b=0", "XR3 A2 B2 B rppd w=1u l=5u b=0 m=2"),
                                      ("XR4 A2 B2 B rppd w=1u l=5u b=0\n", "")])
    found = network.read(path)
    ohms = network.resistance(found, "A2", "B2")
    print(f"A2 to B2 with m=2: {ohms:.6f} ohm, sizes {dict(found.sizes)}")
    assert ohms == pytest.approx(RPPD_5 / 2, rel=1e-12)
    assert found.sizes == network.read(GROUPS).sizes


def test_kit_resistor_as_an_r_card(tmp_path):
    path = variant(tmp_path, GROUPS, [("XR1 A1 mid B rppd w=1u l=5u b=0", "RR1 A1 mid B rppd w=1u l=5u m=1 b=0")])
    found = network.read(path)
    print(found.units[0])
    assert (len(found.units), found.units[0].name, found.wires) == (4, "RR1", [])


# Hand figures

def test_series_and_parallel_by_hand():
    series = network.resistance(GROUPS, "A1", "B1")
    parallel = network.resistance(GROUPS, "A2", "B2")
    print(f"series {series:.6f} ohm, parallel {parallel:.6f} ohm, one unit {RPPD_5:.6f} ohm")
    assert series == pytest.approx(2 * RPPD_5, rel=1e-12)
    assert parallel == pytest.approx(RPPD_5 / 2, rel=1e-12)


def test_bridge_by_delta_to_star():
    # Turn the delta of 1k, 2k and 5k into a star of 0.25k, 0.625k and 1.25k, then 0.25k + 3.625k || 5.25k = 170k / 71
    for one, other in (("a", "b"), ("b", "a")):
        ohms = network.resistance(CASES / "network_bridge.spice", one, other)
        print(f"{one} to {other}: {ohms:.9f} ohm against {170000 / 71:.9f}")
        assert ohms == pytest.approx(170000 / 71, rel=1e-12)


@pytest.mark.parametrize("order", ["5 then 15", "15 then 5"])
def test_unequal_units_in_both_orders(tmp_path, order):
    path = UNEQUAL
    if order == "15 then 5":
        path = variant(tmp_path, UNEQUAL, [("l=5u", "l=X"), ("l=15u", "l=5u"), ("l=X", "l=15u")])
    for first, second in (("A1", "B1"), ("B1", "A1")):
        ohms = network.resistance(path, first, second)
        print(f"{order}, series {first} to {second}: {ohms:.6f} ohm")
        assert ohms == pytest.approx(RPPD_5 + RPPD_15, rel=1e-12)
    ohms = network.resistance(path, "A2", "B2")
    print(f"{order}, parallel: {ohms:.6f} ohm")
    assert ohms == pytest.approx(RPPD_5 * RPPD_15 / (RPPD_5 + RPPD_15), rel=1e-12)


def test_extracted_postsim_and_wiring_by_hand():
    found = network.read(GROUPS_EXTRACTED)
    print(f"ignored {dict(found.ignored)}, joined {found.joined}")
    assert all(unit.postsim for unit in found.units)
    assert found.joined == {}
    assert found.ignored == {"c": 3}
    series = network.resistance(found, "A1", "B1")
    parallel = network.resistance(found, "A2", "B2")
    print(f"series {series:.6f} ohm, parallel {parallel:.6f} ohm")
    assert series == pytest.approx(2 * RPPD_5_POSTSIM + 20, rel=1e-12)
    assert parallel == pytest.approx(1 + (RPPD_5_POSTSIM + 10) / 2, rel=1e-12)


def test_sky130_extracted_by_hand():
    ohms = network.resistance(SKY130_EXTRACTED, "A1", "B1")
    print(f"A1 to B1: {ohms:.4f} ohm")
    assert ohms == pytest.approx(2 * XHIGH_0P35 + 56.7 + 17.2 + 17.2, rel=1e-12)


def test_nodes_off_the_path_are_dropped(tmp_path):
    path = variant(tmp_path, CASES / "network_bridge.spice", [(".end", "R6 c e 1\nR7 e f 2\nR8 g h 3\n.end")])
    ohms = network.resistance(path, "a", "b")
    print(f"with a dangling branch and an island: {ohms:.9f} ohm")
    assert ohms == pytest.approx(170000 / 71, rel=1e-12)


def test_zero_ohm_resistor_shorts(tmp_path):
    path = variant(tmp_path, CASES / "network_bridge.spice", [("R5 c d 5k", "R5 c d 0")])
    ohms = network.resistance(path, "a", "b")
    print(f"c shorted to d: {ohms:.6f} ohm")
    assert ohms == pytest.approx(1000 * 2 / 3 + 1 / (1 / 3000 + 1 / 4000), rel=1e-12)


# Extracted port names

@pytest.mark.parametrize("node, net", [
    ("d__label0xt0", "d"), ("s__label5xn3", "s"), ("a1__label12xt3", "a1"),
    ("x1__a_526_n696t0", "x1"), ("x2__a_1096_0t3", "x2"), ("x1__a_n20_n30n1", "x1"),
])
def test_split_node_names(node, net):
    match = network.SPLIT.fullmatch(node)
    print(node, "->", match and match[1])
    assert match and match[1] == net


@pytest.mark.parametrize("node", ["a1", "mid", "sky130_fd_pr__nfet_01v8", "a1__label0", "b__label1xq0"])
def test_plain_names_stay(node):
    assert network.SPLIT.fullmatch(node) is None


def test_unwired_split_end_joins_its_port(tmp_path):
    path = variant(tmp_path, GROUPS_EXTRACTED, [("Rw0 A1 A1__label0xt0 5.0\n", "")])
    found = network.read(path)
    ohms = network.resistance(found, "A1", "B1")
    print(f"joined {found.joined}, A1 to B1 {ohms:.6f} ohm")
    assert found.joined == {"a1__label0xt0": "a1"}
    assert ohms == pytest.approx(2 * RPPD_5_POSTSIM + 15, rel=1e-12)


# Comparison

def test_sg13g2_groups_match():
    comparison = network.compare(GROUPS, GROUPS_EXTRACTED, GROUP_ENDS, "sg13g2")
    show(comparison)
    assert comparison.passed
    assert [pair.ends for pair in comparison.pairs] == GROUP_ENDS
    assert [pair.error for pair in comparison.pairs] == [0.0, 0.0]


def test_sg13g2_groups_match_with_wiring():
    comparison = network.compare(GROUPS, GROUPS_EXTRACTED, GROUP_ENDS, "sg13g2", wiring=True)
    show(comparison)
    assert comparison.passed
    assert comparison.pairs[0].error == pytest.approx((2 * RPPD_5_POSTSIM + 20) / (2 * RPPD_5) - 1, rel=1e-9)
    assert comparison.pairs[1].error == pytest.approx((1 + (RPPD_5_POSTSIM + 10) / 2) / (RPPD_5 / 2) - 1, rel=1e-9)


def test_float_resistors_leave_the_device_network():
    extracted = network.devices_only(network.read(GROUPS_EXTRACTED))
    assert all(not wire.name.lower().startswith("rfloat") for wire in extracted.wires)
    assert all(wire.ohms == 0 for wire in extracted.wires if wire.name.lower().startswith("rw"))
    assert not any(unit.postsim for unit in extracted.units)


def test_sky130_series_matches():
    comparison = network.compare(SKY130, SKY130_EXTRACTED, [("A1", "B1")], "sky130a")
    show(comparison)
    assert comparison.passed
    assert comparison.pairs[0].schematic == pytest.approx(2 * XHIGH_0P35, rel=1e-12)


@pytest.mark.parametrize("old, new, error, passed", [
    ("XR2 mid B1", "Rs mid mid2 27.37\nXR2 mid2 B1", 27.37 / (2 * RPPD_5), False),
    ("XR2 mid B1", "Rs mid mid2 26.82\nXR2 mid2 B1", 26.82 / (2 * RPPD_5), True),
    ("XR2 mid B1", "Rs A1 B1 265k\nXR2 mid B1", -2 * RPPD_5 / (2 * RPPD_5 + 265e3), False),
    ("XR2 mid B1", "Rs A1 B1 272k\nXR2 mid B1", -2 * RPPD_5 / (2 * RPPD_5 + 272e3), True),
])
def test_one_percent_limit(tmp_path, old, new, error, passed):
    path = variant(tmp_path, GROUPS, [(old, new)])
    comparison = network.compare(GROUPS, path, GROUP_ENDS, "sg13g2")
    show(comparison)
    assert comparison.pairs[0].error == pytest.approx(error, rel=1e-9)
    assert 0.0098 < abs(error) < 0.0102
    assert comparison.passed == passed
    assert [failure[:8] for failure in comparison.failures] == ([] if passed else ["A1 to B1"])


def test_parallel_where_series_is_drawn_fails(tmp_path):
    path = variant(tmp_path, GROUPS, [("XR1 A1 mid B", "XR1 A1 B1 B"), ("XR2 mid B1 B", "XR2 A1 B1 B")])
    comparison = network.compare(GROUPS, path, GROUP_ENDS, "sg13g2")
    show(comparison)
    assert not comparison.passed
    assert comparison.pairs[0].error == pytest.approx(-0.75)


@pytest.mark.parametrize("order", ["schematic first", "extraction first"])
def test_unequal_unit_fails_in_both_orders(tmp_path, order):
    # Lengthen one unit by 0.2 um, which moves the series group by less than 1 % so that only the sizes catch it
    longer = variant(tmp_path, UNEQUAL, [("XR2 mid B1 B rppd w=1u l=15u", "XR2 mid B1 B rppd w=1u l=15.2u")])
    schematic, extracted = (UNEQUAL, longer) if order == "schematic first" else (longer, UNEQUAL)
    comparison = network.compare(schematic, extracted, GROUP_ENDS, "sg13g2")
    show(comparison)
    assert 0.009 < abs(comparison.pairs[0].error) < 0.01
    first, second = ("schematic", "extraction") if order == "schematic first" else ("extraction", "schematic")
    assert sorted(comparison.failures) == [f"1 x rppd w=1 l=15 in the {first} only", f"1 x rppd w=1 l=15.2 in the {second} only"]


def test_swapped_order_of_unequal_units_matches(tmp_path):
    swapped = variant(tmp_path, UNEQUAL, [("l=5u", "l=X"), ("l=15u", "l=5u"), ("l=X", "l=15u")])
    for schematic, extracted in ((UNEQUAL, swapped), (swapped, UNEQUAL)):
        comparison = network.compare(schematic, extracted, GROUP_ENDS, "sg13g2")
        show(comparison)
        assert comparison.passed


@pytest.mark.parametrize("side", ["extraction", "schematic"])
def test_device_in_one_netlist_only_fails(tmp_path, side):
    extra = "X9 q1 q2 B rppd l=5u w=1u postsim=1\n.ends" if side == "extraction" else "XR9 q1 q2 B rppd w=1u l=5u b=0\n.ends"
    schematic, extracted = GROUPS, GROUPS_EXTRACTED
    if side == "extraction":
        extracted = variant(tmp_path, GROUPS_EXTRACTED, [(".ends", extra)])
    else:
        schematic = variant(tmp_path, GROUPS, [(".ends", extra)])
    comparison = network.compare(schematic, extracted, GROUP_ENDS, "sg13g2")
    show(comparison)
    assert comparison.failures == [f"1 x rppd w=1 l=5 in the {side} only"]


def test_other_cell_fails(tmp_path):
    path = variant(tmp_path, GROUPS_EXTRACTED, [("network_groups", "network_other")])
    comparison = network.compare(GROUPS, path, GROUP_ENDS, "sg13g2")
    show(comparison)
    assert comparison.failures == ["the schematic holds network_groups and the extraction network_other"]


# Refusals

@pytest.mark.parametrize("missing", ["schematic", "extraction"])
def test_missing_file_fails(tmp_path, missing):
    paths = (tmp_path / "none.spice", GROUPS_EXTRACTED) if missing == "schematic" else (GROUPS, tmp_path / "none.spice")
    with pytest.raises(network.NetworkError, match="no such netlist") as error:
        network.compare(*paths, GROUP_ENDS, "sg13g2")
    print(error.value)


@pytest.mark.parametrize("old, new", [
    ("rppd l=5u w=1u postsim=1\nX1", "rppd l=five w=1u postsim=1\nX1"),
    ("Rw1 x1__a_1200_0t0 x1__a_1200_0t1 10.0", "Rw1 x1__a_1200_0t0 x1__a_1200_0t1 ten"),
    ("Rw1 x1__a_1200_0t0 x1__a_1200_0t1 10.0", "Rw1 x1__a_1200_0t0 x1__a_1200_0t1 10.0 tc1=1e-3"),
    ("Rw1 x1__a_1200_0t0 x1__a_1200_0t1 10.0", "Rw1 x1__a_1200_0t0 x1__a_1200_0t1 -10.0"),
    ("Rw1 x1__a_1200_0t0 x1__a_1200_0t1 10.0", "Rw1 x1__a_1200_0t0 10.0"),
    ("X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd", "X0 A1__label0xt0 x1__a_1200_0t0 rppd"),
    ("X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u", "X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u w=1u"),
    ("X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u", "X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u 5u"),
    ("X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u postsim=1", "X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u postsim=1 b=2"),
    ("X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u postsim=1", "X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u pre_layout=0"),
    ("X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u postsim=1", "X0 A1__label0xt0 x1__a_1200_0t0 B__label4xt0 rppd l=5u w=1u m=1.5"),
    ("Cw2 A1__label0xt0", "L0 A1__label0xt0"),
    ("Cw2 A1__label0xt0", "V0 A1__label0xt0"),
    ("Cw2 A1__label0xt0 B1__label1xt0 2.1e-17", ".include wiring.spice"),
    ("Rw1 x1__a_1200_0t0", "+ 7\nRw1 x1__a_1200_0t0"),
    ("* network_groups, in the form signoff extract writes", "+ network_groups"),
    (".ends network_groups", ".ends network_groups\nRw99 A1 B1 1"),
    (".ends network_groups", ".subckt other A1 B1"),
    (".ends network_groups", ""),
    (".subckt network_groups A1 B1 A2 B2 B", ".ends"),
])
def test_garbled_line_fails(tmp_path, old, new):
    path = variant(tmp_path, GROUPS_EXTRACTED, [(old, new)])
    with pytest.raises(network.NetworkError) as error:
        network.compare(GROUPS, path, GROUP_ENDS, "sg13g2")
    print(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("case, old, new", [
    (GROUPS, "XR1 A1 mid B rppd w=1u l=5u b=0", "XR1 A1 mid B rppd w=1u b=0"),
    (GROUPS, "XR1 A1 mid B rppd w=1u l=5u b=0", "XR1 A1 mid B rppd l=5u b=0"),
    (GROUPS, "XR1 A1 mid B rppd w=1u l=5u b=0", "XR1 A1 mid B rppd w=1u l= b=0"),
    (SKY130, "XR1 A1 mid B sky130_fd_pr__res_xhigh_po_0p35 L=5", "XR1 A1 mid B sky130_fd_pr__res_xhigh_po_0p35"),
    (SKY130, "sky130_fd_pr__res_xhigh_po W=0.35", "sky130_fd_pr__res_xhigh_po"),
])
def test_resistor_without_size_fails(tmp_path, case, old, new):
    path = variant(tmp_path, case, [(old, new)])
    with pytest.raises(network.NetworkError) as error:
        network.read(path)
    print(error.value)
    assert re.search(r":\d+: ", str(error.value))


def test_disconnected_nodes_fail():
    with pytest.raises(network.NetworkError, match="no resistor path") as error:
        network.resistance(GROUPS, "A1", "A2")
    print(error.value)
    with pytest.raises(network.NetworkError, match="no resistor path"):
        network.compare(GROUPS, GROUPS_EXTRACTED, [("A1", "B1"), ("A1", "B2")], "sg13g2")


@pytest.mark.parametrize("one, other, message", [("A1", "A9", "no resistor reaches"), ("A1", "a1", "one node"), ("B", "A1", "no resistor reaches")])
def test_missing_or_same_node_fails(one, other, message):
    with pytest.raises(network.NetworkError, match=message) as error:
        network.resistance(GROUPS, one, other)
    print(error.value)


@pytest.mark.parametrize("schematic, kit, ends", [
    (CASES / "network_bridge.spice", "sg13g2", [("a", "b")]),
    (GROUPS, "sky130a", GROUP_ENDS),
    (GROUPS, "sg13g2", []),
    (GROUPS, "sg13g2", [("A1",)]),
    (GROUPS, "sg13g2", [("A1", "mid")]),
])
def test_comparison_that_cannot_run_fails(schematic, kit, ends):
    with pytest.raises(network.NetworkError) as error:
        network.compare(schematic, schematic, ends, kit)
    print(error.value)


def test_shorted_schematic_fails(tmp_path):
    path = variant(tmp_path, GROUPS, [(".ends", "R0 A1 B1 0\n.ends")])
    with pytest.raises(network.NetworkError, match="zero-ohm") as error:
        network.compare(path, GROUPS_EXTRACTED, GROUP_ENDS, "sg13g2")
    print(error.value)


# Second simulation

@pytest.mark.parametrize("one, other", [("a", "b"), ("n3", "n7")])
def test_ladder_against_ngspice(tmp_path, one, other):
    deck = tmp_path / "ladder.sp"
    deck.write_text("\n".join([
        "* ladder against the nodal analysis",
        f".include {CASES / 'network_ladder.spice'}",
        f"I1 0 {one} dc 1",
        f"V1 {other} 0 dc 0",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        f"print v({one})",
        ".endc",
        ".end",
        "",
    ]))
    simulated = spice.run(deck.name, tmp_path, [f"v({one})"]).figures[f"v({one})"]
    found = network.resistance(CASES / "network_ladder.spice", one, other)
    print(f"{one} to {other}: ngspice {simulated:.12g}, nodal analysis {found:.12g} ohm")
    assert found == pytest.approx(simulated, rel=1e-6)
