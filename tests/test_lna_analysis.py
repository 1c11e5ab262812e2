# LNA hand analysis against a transistor-level simulation

import math
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

import kitspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "lna"))
sys.path.insert(0, str(ROOT / "benches" / "lna"))

import allowance  # noqa: E402
import analysis  # noqa: E402
import cells  # noqa: E402
import sparam_post  # noqa: E402
from hebrix import spicefile  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lna_core.sp"
ALLOWANCE_CASE = ROOT / "tests" / "cases" / "lna_core_allowance.sp"
WITH_ALLOWANCE = "mp_proposed"


@pytest.fixture(scope="module")
def first_sizing():
    return next(design for design in analysis.load_designs() if design.name == "first_sizing")


COMPLEMENT = "CL out 0 50f\nCP in gp {cp}\nRGP gp vbp {rg}\nVBP vbp 0 {vbp}\nXMP sum gp vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fp}"


def simulate(design, nodes, points, resistors, folder, corner="typical"):
    """The core in ngspice with the kit's models, ideal bias and the hand analysis's passives at a corner."""
    process, temp = analysis.CORNERS[corner].process, analysis.CORNERS[corner].temp
    fill = {
        "models": analysis.models() / "models", "dtemp": 16.85 - temp,
        "rb": resistors["rb"], "r1": resistors["r1"], "r2": resistors["r2"], "vb4": design.vb4,
        "vb1": nodes["in"] + points["m1"]["vgs"], "vb2": points["m2"]["vgs"], "vb3": points["m3"]["vgs"],
    }
    for index, name in enumerate(("m1", "m2", "m3", "m4"), start=1):
        device = getattr(design, name)
        fill[f"w{index}"], fill[f"f{index}"] = device.w * device.fingers, device.fingers
    deck = CASE.read_text().replace("mos_tt", f"mos_{process}").replace(".temp 27", f".temp {temp}")
    if design.mp:
        # Take the design's own coupling capacitors and bias resistors in place of the first sizing's
        deck = deck.replace("CL out 0 50f", COMPLEMENT).replace("C2 in g2 10p", f"C2 in g2 {design.c2}").replace("C3 d g3 2p", f"C3 d g3 {design.c3}")
        deck = deck.replace(" 10k\n", f" {design.gate_resistor}\n")
        fill.update(vbp=design.vdd - points["mp"]["vgs"], wp=design.mp.w * design.mp.fingers, fp=design.mp.fingers, cp=design.cp, rg=design.gate_resistor)
    return analysis.ngspice(deck.format(**fill), folder, ["-i(vdd)", "gain[0]", "gain[2]", "s11[2]", "nf"]).figures


def test_hand_analysis_matches_simulation_at_typical(first_sizing, tmp_path):
    nodes, points, resistors = analysis.bias(first_sizing, "typical", tmp_path)
    hand = {frequency: analysis.response(first_sizing, points, resistors, frequency, 27) for frequency in (1e9, 2.4e9)}
    sim = simulate(first_sizing, nodes, points, resistors, tmp_path)
    pairs = {
        "supply current, mA": (1e3 * (first_sizing.m1.current + first_sizing.m2.current + first_sizing.m3.current), 1e3 * sim["-i(vdd)"]),
        "gain at 1 GHz, dB": (hand[1e9]["gain_db"], 20 * math.log10(sim["gain[0]"])),
        "gain at 2.4 GHz, dB": (hand[2.4e9]["gain_db"], 20 * math.log10(sim["gain[2]"])),
        "S11 at 2.4 GHz, dB": (hand[2.4e9]["s11_db"], 20 * math.log10(sim["s11[2]"])),
        "NF at 1 GHz, dB": (hand[1e9]["nf_db"], 10 * math.log10(sim["nf"])),
    }
    for name, (by_hand, simulated) in pairs.items():
        print(f"{name}: hand {by_hand:.3f}, simulation {simulated:.3f}")
    assert pairs["supply current, mA"][1] == pytest.approx(pairs["supply current, mA"][0], rel=0.05)
    assert abs(pairs["gain at 1 GHz, dB"][0] - pairs["gain at 1 GHz, dB"][1]) < 1.0
    assert abs(pairs["gain at 2.4 GHz, dB"][0] - pairs["gain at 2.4 GHz, dB"][1]) < 1.0
    assert abs(pairs["S11 at 2.4 GHz, dB"][0] - pairs["S11 at 2.4 GHz, dB"][1]) < 2.0
    assert abs(pairs["NF at 1 GHz, dB"][0] - pairs["NF at 1 GHz, dB"][1]) < 0.5


def test_cancelling_path_sign_matters(first_sizing, tmp_path):
    nodes, points, resistors = analysis.bias(first_sizing, "typical", tmp_path)
    normal = analysis.response(first_sizing, points, resistors, 1e9, 27)

    # Turn the inverting path round, as a swapped sign of M3 would, and expect the gain to fall and the noise to rise
    flipped = dict(points)
    flipped["m3"] = dict(points["m3"], gm=-points["m3"]["gm"])
    wrong = analysis.response(first_sizing, flipped, resistors, 1e9, 27)
    print(f"normal gain {normal['gain_db']:.2f} dB, NF {normal['nf_db']:.2f} dB; flipped {wrong['gain_db']:.2f} dB, {wrong['nf_db']:.2f} dB")
    assert wrong["gain_db"] < normal["gain_db"] - 1 and wrong["nf_db"] > normal["nf_db"] + 0.5


def test_device_current_out_of_reach_fails(tmp_path):
    device = analysis.Device("nmos", 5.0, 0.13, 1, 1.0)
    with pytest.raises(analysis.AnalysisError, match="does not reach"):
        analysis.operating_point(device, "typical", 0.6, 0.0, 1.2, tmp_path)


def test_designs_without_analysis_table_fail(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text("[other]\nkey = 1\n")
    with pytest.raises(analysis.AnalysisError, match="no \\[analysis\\]"):
        analysis.load_designs(path)


def test_document_tables_carry_each_figure(tmp_path):
    design = analysis.Design("first_sizing", *(analysis.Device("nmos", 5.0, 0.13, 1, 1e-3) for _ in range(4)), rb=250.0, r1=400.0, r2=100.0)
    result = {"gain_db": 15.25, "s11_db": -11.5, "s11_4g_db": -8.25, "nf_db": 3.125, "current_ma": 6.5, "iip3_dbm": -5.25,
              "iip3_devices_dbm": -1.75, "iip3_output_dbm": -3.25, "nf_cancel_off_db": 7.125, "available_gain_db": 6.875,
              "buffer_nf_db": 11.625, "nf_chain_db": 3.375,
              "headroom_mv": {"m1": 120.0, "m4": 71.0}, "nodes": {"in": 0.41, "out": 0.65}, "shares": {"RB": 0.2, "M2": 0.25, "gate wiring": 0.0625},
              "cin_ff": 612.0, "headroom_high_mv": {"m1": 95.0, "m2": 40.0}, "headroom_low_supply_mv": "M4 does not reach 5 mA",
              "headroom_apart_mv": ("NMOS +15%", {"m4": 33.0, "mp": 140.0}), "headroom_high_apart_mv": ("NMOS -15%", {"m1": 21.0})}
    sections = {design: {"mos_sf_hot": {"given": {"m4": 57.0}, "apart": ("NMOS +15%", {"m4": 12.0})},
                         "mos_fs_hot": {"given": {"m2": 88.0}, "apart": ("NMOS -15%", "M2 does not reach 4 mA")}}}
    path = tmp_path / "analysis.rst"
    analysis.write_document({design: {"typical": result, "fast_hot": dict(result, nf_db=4.5)}}, path, sections)
    text = path.read_text()
    print(text[-2400:])
    for figure in ("15.25", "-11.50", "-8.25", "3.12", "4.50", "6.50", "71 (M4)", "0.41", "0.65", "0.200", "0.250", "0.062", "612", "40 (M2)",
                   "none, M4 does not reach 5 mA", "-5.2", "-1.8", "-3.2", "7.12", "6.88", "11.62", "3.38", "33 (M4), NMOS +15%",
                   "21 (M1), NMOS -15%", "57 (M4)", "12 (M4), NMOS +15%", "88 (M2)", "none, M2 does not reach 4 mA, NMOS -15%"):
        assert figure in text, figure


@pytest.mark.parametrize("headrooms, expected", [
    ({"m1": 50.0, "m2": 20.0}, "20 (M2)"), ({"m2": 20.0, "m1": 50.0}, "20 (M2)"), ({"m1": 20.0, "m2": 50.0}, "20 (M1)"),
    ({"m1": -5.0, "m4": 3.0}, "-5 (M1)"), ("M1 does not reach 2 mA", "none, M1 does not reach 2 mA"),
])
def test_least_headroom_picks_the_smallest(headrooms, expected):
    assert analysis.least(headrooms) == expected


def test_cascode_current_must_follow_the_summing_node(first_sizing, tmp_path):
    wrong = analysis.Design("wrong", first_sizing.m1, first_sizing.m2, first_sizing.m3, analysis.Device("nmos", 5.0, 0.13, 48, 4.8e-3), rb=250.0, r1=400.0, r2=100.0)
    with pytest.raises(analysis.AnalysisError, match="M4 is given 4.800 mA"):
        analysis.bias(wrong, "typical", tmp_path)


def test_complement_matches_simulation_at_fast_hot(tmp_path):
    design = next(design for design in analysis.load_designs() if design.name == WITH_ALLOWANCE)
    design = analysis.dataclasses.replace(design, allowance=None)
    nodes, points, resistors = analysis.bias(design, "fast_hot", tmp_path)
    hand = analysis.response(design, points, resistors, 1e9, 125)
    sim = simulate(design, nodes, points, resistors, tmp_path, "fast_hot")
    gain, noise = 20 * math.log10(sim["gain[0]"]), 10 * math.log10(sim["nf"])
    print(f"gain at 1 GHz: hand {hand['gain_db']:.3f}, simulation {gain:.3f}; NF: hand {hand['nf_db']:.3f}, simulation {noise:.3f}")
    assert abs(hand["gain_db"] - gain) < 1.0
    assert abs(hand["nf_db"] - noise) < 0.5


def test_drawn_design_matches_benches_at_typical(tmp_path):
    design = analysis.drawn_design()
    hand = analysis.evaluate(design, "typical", tmp_path)
    at_band_top = analysis.response(analysis.at_corner(design, "typical", tmp_path),
                                    *analysis.bias(analysis.at_corner(design, "typical", tmp_path), "typical", tmp_path)[1:], 2.4e9, 27)

    # Run the benches at typical on the schematic
    bench = {}
    wanted = {"sparam": ["idd_ma", "av_min_db"], "noise": ["nf_db", "nf_chain_db"], "cancel_off": ["nf_cancel_off_db"],
              "two_tone": ["iip3_dbm", "iip3_deembedded_dbm"]}
    for name, figures in wanted.items():
        output = kitspice.run(["signoff", "sim", "signoff/lna.toml", name, "--corner", "typical", "--samples", "0", "-D", "drawn=", "-D", "allowance=_allowance", "-D", "run=_allowance"])
        bench.update(kitspice.figures(output, figures))
    frequencies, s = sparam_post.load(ROOT / "build" / "signoff" / "lna_allowance.sim.sparam" / "spec" / "sparam" / "typical" / "lna.s2p")
    band_top = int(numpy.argmin(abs(frequencies - 2.4e9)))
    assert frequencies[band_top] == pytest.approx(2.4e9)
    s11 = 20 * math.log10(abs(s[band_top, 0, 0]))

    pairs = {
        "supply current, mA": (hand["current_ma"], bench["idd_ma"]),
        "gain, dB": (hand["gain_db"], bench["av_min_db"]),
        "NF at 1 GHz, dB": (hand["nf_db"], bench["nf_db"]),
        "S11 at 2.4 GHz, dB": (at_band_top["s11_db"], s11),
        "NF of the chain, dB": (hand["nf_chain_db"], bench["nf_chain_db"]),
        "NF the buffer adds, dB": (hand["nf_chain_db"] - hand["nf_db"], bench["nf_chain_db"] - bench["nf_db"]),
        "NF with M3's gate grounded, dB": (hand["nf_cancel_off_db"], bench["nf_cancel_off_db"]),
        "IIP3, dBm": (hand["iip3_dbm"], bench["iip3_dbm"]),
        "IIP3 with the buffer removed by the cascade formula, dBm": (bench["iip3_deembedded_dbm"], bench["iip3_dbm"]),
    }
    for name, (by_hand, simulated) in pairs.items():
        print(f"{name}: hand {by_hand:.3f}, bench {simulated:.3f}")
    assert pairs["supply current, mA"][0] == pytest.approx(pairs["supply current, mA"][1], rel=0.05)
    assert abs(pairs["gain, dB"][0] - pairs["gain, dB"][1]) < 0.5
    assert abs(pairs["NF at 1 GHz, dB"][0] - pairs["NF at 1 GHz, dB"][1]) < 0.3
    assert abs(pairs["S11 at 2.4 GHz, dB"][0] - pairs["S11 at 2.4 GHz, dB"][1]) < 2.0

    # The Friis sum with the voltage gain in place of the available gain would put the buffer's share near zero
    assert abs(pairs["NF of the chain, dB"][0] - pairs["NF of the chain, dB"][1]) < 0.5
    assert abs(pairs["NF the buffer adds, dB"][0] - pairs["NF the buffer adds, dB"][1]) < 0.15

    # Grounding M3's gate leaves M1's noise uncancelled, and the hand analysis does the same in its nodal matrix
    assert bench["nf_cancel_off_db"] > bench["nf_db"] + 1.0
    assert abs(pairs["NF with M3's gate grounded, dB"][0] - pairs["NF with M3's gate grounded, dB"][1]) < 0.5
    assert abs(pairs["IIP3, dBm"][0] - pairs["IIP3, dBm"][1]) < 2.0
    assert abs(pairs["IIP3 with the buffer removed by the cascade formula, dBm"][0] - pairs["IIP3 with the buffer removed by the cascade formula, dBm"][1]) < 1.0


def test_buffer_noise_needs_its_netlist(tmp_path):
    with pytest.raises(analysis.AnalysisError, match="run make lna"):
        analysis.buffer_noise_factor(100.0, "typical", tmp_path, tmp_path / "none.spice")


def test_drawn_design_needs_its_tables(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text("[lna.m1]\nprimitive = \"mos\"\n")
    with pytest.raises(analysis.AnalysisError, match="no \\[lna\\] or \\[lna_buffer\\]"):
        analysis.drawn_design(path)


@pytest.mark.parametrize("entry, ohms", [
    ({"w": 1.0, "l": 5.0, "units": [1]}, 260 * 5 / 1.012 + 70),
    ({"w": 1.0, "l": 5.0, "units": [2], "wiring": "series"}, 2 * (260 * 5 / 1.012 + 70)),
    ({"w": 1.0, "l": 5.0, "units": [2], "wiring": "parallel"}, (260 * 5 / 1.012 + 70) / 2),
])
def test_resistance_of_an_array(entry, ohms):
    assert analysis.resistance(entry) == pytest.approx(ohms)


@pytest.mark.parametrize("corner, ohms", [
    ("typical", 1.0), ("typical_hot", 1 + 170e-6 * 98), ("slow_cold", 286 / 260 * (1 - 170e-6 * 67)), ("fast_hot", 234 / 260 * (1 + 170e-6 * 98)),
])
def test_resistors_follow_the_kit_at_each_corner(corner, ohms):
    assert analysis.passive_scale(corner) == pytest.approx(ohms, rel=1e-12)


def test_corners_are_those_of_the_specification_table():
    print(analysis.CORNERS)
    assert list(analysis.CORNERS) == ["typical", "typical_cold", "typical_hot", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert analysis.CORNERS["slow_hot"] == analysis.Corner("ss", 125, "wcs", "wcs")
    assert analysis.CORNERS["typical_cold"] == analysis.Corner("tt", -40, "typ", "typ")


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(analysis.AnalysisError, match="no \\[\\[corner\\]\\]"):
        analysis.load_corners(path)


@pytest.mark.parametrize("corner", ["fast_hot", "fast_cold"])
def test_reference_settles_at_the_fast_corners(tmp_path, corner):
    design = analysis.drawn_design()
    current = analysis.reference_current(design.bias, corner, tmp_path)
    print(f"reference at {corner}: {current * 1e6:.4f} uA, {design.bias.current * 1e6:.4f} uA at typical")
    assert current == pytest.approx(design.bias.current, rel=0.05)


def test_reference_that_does_not_settle_fails(tmp_path):
    # A one-ohm RREF asks ref_n1 for amperes, which no gate voltage reaches
    design = analysis.drawn_design()
    unsettled = analysis.dataclasses.replace(design.bias, rref=1.0)
    with pytest.raises(analysis.AnalysisError):
        analysis.reference_current(unsettled, "typical", tmp_path)


# Allowance

def simulate_allowance(design, nodes, points, resistors, folder, corner):
    """The core with MP and every element of the allowance in ngspice, with ideal bias and the hand analysis's passives at a corner."""
    at, allowance = analysis.corner_of(corner), design.allowance
    fill = {
        "models": analysis.models() / "models", "dtemp": 16.85 - at.temp, "vdd": design.vdd, "pads": design.pads, "load": design.load,
        "rb": resistors["rb"], "r1": resistors["r1"], "r2": resistors["r2"], "vb4": design.vb4, "rg": design.gate_resistor,
        "rg3": design.m3_gate_resistor or design.gate_resistor,
        "c2": design.c2, "c3": design.c3, "cp": design.cp,
        "vb1": nodes["in"] + points["m1"]["vgs"], "vb2": points["m2"]["vgs"], "vb3": points["m3"]["vgs"], "vbp": design.vdd - points["mp"]["vgs"],
    }
    for name, key in (("m1", "1"), ("m2", "2"), ("m3", "3"), ("m4", "4"), ("mp", "p")):
        device = getattr(design, name)
        fill[f"w{key}"], fill[f"f{key}"] = device.w * device.fingers, device.fingers
    for node in ("d", "g3", "sum", "out"):
        fill[f"node_{node}"] = allowance.node_capacitance if node in allowance.nodes else 0.0
    for role in ("m2", "mp", "m3"):
        fill[f"wiring_{role}"] = allowance.gate_capacitance if role in allowance.gates else 0.0
        fill[f"ohms_{role}"] = allowance.resistance(role)
    for plate in ("c2", "cp", "c3"):
        fill[f"plate_{plate}"] = analysis.bottom_plate(design, plate) if plate in allowance.plates else 0.0
    deck = ALLOWANCE_CASE.read_text().replace("mos_tt", f"mos_{at.process}").replace(".temp 27", f".temp {at.temp}")
    names = ["-i(vdd)", "gain[0]", "gain[2]", "s11[2]", "nf", "mp_share", "wiring_share"]
    return analysis.ngspice(deck.format(**fill), folder, names).figures


@pytest.mark.parametrize("name, corner", [(WITH_ALLOWANCE, "typical"), (WITH_ALLOWANCE, "fast_hot"), ("lna", "typical")])
def test_allowance_matches_simulation(tmp_path, name, corner):
    if name == "lna":
        design = analysis.at_corner(analysis.drawn_design(), corner, tmp_path)
    else:
        design = next(design for design in analysis.load_designs() if design.name == name)
    assert design.allowance and all(design.allowance.resistance(role) > 0 for role in ("m2", "mp", "m3"))
    nodes, points, resistors = analysis.bias(design, corner, tmp_path)
    temp = analysis.CORNERS[corner].temp
    hand = {frequency: analysis.response(design, points, resistors, frequency, temp) for frequency in (1e9, 2.4e9)}
    sim = simulate_allowance(design, nodes, points, resistors, tmp_path, corner)
    pairs = {
        "gain at 1 GHz, dB": (hand[1e9]["gain_db"], 20 * math.log10(sim["gain[0]"])),
        "gain at 2.4 GHz, dB": (hand[2.4e9]["gain_db"], 20 * math.log10(sim["gain[2]"])),
        "S11 at 2.4 GHz, dB": (hand[2.4e9]["s11_db"], 20 * math.log10(sim["s11[2]"])),
        "NF at 1 GHz, dB": (hand[1e9]["nf_db"], 10 * math.log10(sim["nf"])),
        "MP's share of F - 1": (hand[1e9]["shares"]["MP"], sim["mp_share"]),
        "gate wiring's share of F - 1": (hand[1e9]["shares"]["gate wiring"], sim["wiring_share"]),
    }
    for name, (by_hand, simulated) in pairs.items():
        print(f"{corner}, {name}: hand {by_hand:.4f}, simulation {simulated:.4f}")
    assert abs(pairs["gain at 1 GHz, dB"][0] - pairs["gain at 1 GHz, dB"][1]) < 0.1
    assert abs(pairs["gain at 2.4 GHz, dB"][0] - pairs["gain at 2.4 GHz, dB"][1]) < 0.1
    assert abs(pairs["NF at 1 GHz, dB"][0] - pairs["NF at 1 GHz, dB"][1]) < 0.1
    assert abs(pairs["S11 at 2.4 GHz, dB"][0] - pairs["S11 at 2.4 GHz, dB"][1]) < 0.3

    # The hand analysis takes MP's channel noise alone, and the kit's model adds its induced gate noise and their correlation
    assert pairs["MP's share of F - 1"][0] == pytest.approx(pairs["MP's share of F - 1"][1], rel=0.2)
    assert pairs["gate wiring's share of F - 1"][0] == pytest.approx(pairs["gate wiring's share of F - 1"][1], rel=0.1)


def test_allowance_of_zero_changes_nothing(first_sizing, tmp_path):
    # Split gates of zero ohms must be merged, not left floating, and zero capacitances must add nothing
    design = next(design for design in analysis.load_designs() if design.name == WITH_ALLOWANCE)
    nodes, points, resistors = analysis.bias(design, "typical", tmp_path)
    zero = analysis.Allowance(0.0, ("d", "g3", "sum", "out"), 0.0, ("m2", "mp"), (("m2", 0.0), ("m3", 0.0), ("mp", 0.0)), ())
    bare = analysis.response(analysis.dataclasses.replace(design, allowance=None), points, resistors, 2.4e9, 27)
    empty = analysis.response(analysis.dataclasses.replace(design, allowance=zero), points, resistors, 2.4e9, 27)
    full = analysis.response(design, points, resistors, 2.4e9, 27)
    print(f"gain without allowance {bare['gain_db']:.4f} dB, with a zero one {empty['gain_db']:.4f} dB, with the table's {full['gain_db']:.4f} dB")
    assert empty["gain_db"] == pytest.approx(bare["gain_db"], abs=1e-9)
    assert empty["nf_db"] == pytest.approx(bare["nf_db"], abs=1e-9)
    assert "gate wiring" not in empty["shares"] and full["shares"]["gate wiring"] > 0
    assert full["cin_ff"] > bare["cin_ff"] + 50


ALLOWANCE_TABLE = """[allowance]
node_capacitance = 60e-15
nodes = ["d", "g3", "sum", "OUT"]
gate_capacitance = 40e-15
gates = ["m2", "mp"]
gate_resistance = {m2 = 5.0, mp = 5.0, m3 = 10.0}
plates = ["c2", "cp", "c3"]
"""


def test_allowance_reads_its_table(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text(ALLOWANCE_TABLE)
    allowance = analysis.load_allowance(path)
    print(allowance)
    assert allowance.nodes == ("d", "g3", "sum", "out")
    assert (allowance.resistance("m2"), allowance.resistance("mp"), allowance.resistance("m3")) == (5.0, 5.0, 10.0)
    changed = analysis.load_allowance(path, {"gate_resistance": {"m2": 15.0, "mp": 15.0}})
    assert (changed.resistance("m2"), changed.resistance("mp"), changed.resistance("m3")) == (15.0, 15.0, 10.0)


def test_missing_allowance_table_fails(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text("[analysis.trial]\nrb = 300.0\nallowance = true\n")
    with pytest.raises(analysis.AnalysisError, match="no \\[allowance\\] table"):
        analysis.load_allowance(path)
    with pytest.raises(analysis.AnalysisError, match="no \\[allowance\\] table"):
        analysis.load_designs(path)


@pytest.mark.parametrize("key", analysis.ALLOWANCE_KEYS)
def test_missing_allowance_key_fails(tmp_path, key):
    path = tmp_path / "params.toml"
    path.write_text("\n".join(line for line in ALLOWANCE_TABLE.splitlines() if not line.startswith(f"{key} ")) + "\n")
    with pytest.raises(analysis.AnalysisError, match=f"has no {key}"):
        analysis.load_allowance(path)


@pytest.mark.parametrize("line, message", [
    ('nodes = ["d", "gate"]', "nodes names gate"),
    ('gates = ["m2", "m9"]', "gates names m9"),
    ('plates = ["c2", "c9"]', "plates names c9"),
    ('gate_resistance = {m2 = "five"}', "is no resistance"),
    ('gate_resistance = {m2 = -5.0}', "is no resistance"),
    ('node_capacitance = "60f"', "is no capacitance"),
    ('gate_capacitance = 40.0', "is no capacitance"),
])
def test_garbled_allowance_fails(tmp_path, line, message):
    key = line.split(" ")[0]
    path = tmp_path / "params.toml"
    path.write_text("\n".join(line if old.startswith(f"{key} ") else old for old in ALLOWANCE_TABLE.splitlines()) + "\n")
    with pytest.raises(analysis.AnalysisError, match=message):
        analysis.load_allowance(path)


def test_design_cannot_change_an_unknown_allowance_key(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text(ALLOWANCE_TABLE)
    with pytest.raises(analysis.AnalysisError, match="changes wiring"):
        analysis.load_allowance(path, {"wiring": 1.0})


def test_plate_of_one_unit():
    # One 27 um MIM unit, its Metal5 plate 0.6 um larger on every side with the 0.29 um by 1.09 um tab to its pad
    unit = 1.5e-15 * 27 ** 2 + 0.04e-15 * 4 * 27
    plate = 7.136e-18 * (28.2 ** 2 + 0.29 * 1.09) + 27.527e-18 * (4 * 28.2 + 2 * 1.09)
    print(f"unit {unit * 1e12:.4f} pF, plate {plate * 1e15:.4f} fF, 9.9 pF carries {analysis.plate_capacitance(9.9e-12) * 1e15:.1f} fF")
    assert analysis.plate_capacitance(unit) == pytest.approx(plate, rel=1e-9)
    assert analysis.plate_capacitance(2 * unit) == pytest.approx(2 * plate, rel=1e-9)


@pytest.mark.parametrize("role", ["c2", "cp", "c3"])
def test_drawn_plate_is_the_allowance_figure(role):
    # Take the allowance's element for the plate from the schematic netlist, as make lna writes it
    netlist = ROOT / "build" / "lna" / "spice" / "lna.spice"
    assert netlist.exists(), f"{netlist} is missing; run make lna"
    block = allowance.Block(spicefile.read(netlist), analysis.KIT.devices.values())
    roles = [entry for entry in cells.roles() if entry[0] == "lna"]
    found, _ = allowance.elements(block, allowance.settings(cells.PARAMS), roles, analysis.KIT)
    element = {name: value for name, _, _, value, _ in found}[f"Cplate_{role}"]

    # Compare the drawn design's plate and the plate of a capacitor of the same value and unit
    table = tomllib.loads(cells.PARAMS.read_text())["lna"]
    drawn = dict(analysis.drawn_plates(table))[role]
    by_side = analysis.plate_capacitance(analysis.capacitance(table[role]), table[role]["w"])
    print(f"{role}: allowance {element * 1e15:.6f} fF, drawn design {drawn * 1e15:.6f} fF, by its unit side {by_side * 1e15:.6f} fF")
    assert drawn == pytest.approx(element, rel=1e-12)
    assert by_side == pytest.approx(element, rel=1e-12)


def test_bottom_plates_face_the_schematic_nets():
    sys.path.insert(0, str(ROOT / "lna"))
    import schematics
    cells = {name: pins for name, _, pins in schematics.LNA["cells"]}
    nodes = {"g2": "g2 plate", "d": "d"}
    for capacitor in ("c2", "c3"):
        bottom = cells[f"X{capacitor.upper()}"]["BOT1"]
        print(f"{capacitor}: bottom plate on {bottom}, analysis on {analysis.BOTTOM_PLATES[capacitor]}")
        assert nodes[bottom] == analysis.BOTTOM_PLATES[capacitor]


# Summing node balance and headroom cases

def test_summing_node_with_mp_must_balance(tmp_path):
    design = next(design for design in analysis.load_designs() if design.name == WITH_ALLOWANCE)
    wrong = analysis.dataclasses.replace(design, m4=analysis.dataclasses.replace(design.m4, current=design.m2.current + design.m3.current))
    with pytest.raises(analysis.AnalysisError, match="less MP leave it"):
        analysis.bias(wrong, "typical", tmp_path)


def test_currents_scaled_apart_keep_the_balance():
    design = next(design for design in analysis.load_designs() if design.name == WITH_ALLOWANCE)
    moved = analysis.scaled(design, 1.15, 1.08, 0.85)
    print(f"M2 {moved.m2.current * 1e3:.3f} mA, M3 {moved.m3.current * 1e3:.3f} mA, MP {moved.mp.current * 1e3:.3f} mA, M4 {moved.m4.current * 1e3:.3f} mA")
    assert moved.m2.current == pytest.approx(1.15 * design.m2.current)
    assert moved.mp.current == pytest.approx(0.85 * design.mp.current)
    assert moved.m4.current == pytest.approx(moved.m2.current + moved.m3.current - moved.mp.current)
    assert moved.vdd == 1.08


@pytest.mark.parametrize("cases, expected", [
    ({"NMOS +15%": {"m4": 40.0, "m1": 90.0}, "NMOS -15%": {"m4": 70.0, "m1": 80.0}}, "NMOS +15%"),
    ({"NMOS +15%": {"m4": 70.0, "m1": 80.0}, "NMOS -15%": {"m4": 40.0, "m1": 90.0}}, "NMOS -15%"),
    ({"NMOS +15%": {"m4": 70.0}, "NMOS -15%": "M4 does not reach 3 mA"}, "NMOS -15%"),
    ({"NMOS +15%": "M4 does not reach 3 mA", "NMOS -15%": {"m4": 70.0}}, "NMOS +15%"),
])
def test_currents_scaled_apart_pick_the_worse_order(cases, expected):
    name, headrooms = analysis.worst_case(cases)
    print(name, headrooms, analysis.least_apart((name, headrooms)))
    assert name == expected


def test_no_budget_case_fails():
    with pytest.raises(analysis.AnalysisError, match="no budget case"):
        analysis.worst_case({})


def test_missing_library_section_fails(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_sf\n.ENDL mos_sf\n")
    design = next(design for design in analysis.load_designs() if design.name == WITH_ALLOWANCE)
    with pytest.raises(analysis.AnalysisError, match="no section mos_fs"):
        analysis.section_headroom(design, tmp_path, library)


def test_missing_library_fails(tmp_path):
    with pytest.raises(analysis.AnalysisError, match="is missing"):
        analysis.library_sections(tmp_path / "none.lib")


def test_kit_holds_the_mixed_sections():
    sections = analysis.library_sections()
    print(sorted(sections))
    assert {"mos_sf", "mos_fs"} <= {name.lower() for name in sections}
