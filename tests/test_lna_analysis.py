# LNA hand analysis against a transistor-level simulation

import math
import sys
from pathlib import Path

import numpy
import pytest

import kitspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "lna"))
sys.path.insert(0, str(ROOT / "benches" / "lna"))

import analysis  # noqa: E402
import sparam_post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lna_core.sp"


@pytest.fixture(scope="module")
def first_sizing():
    return next(design for design in analysis.load_designs() if design.name == "first_sizing")


COMPLEMENT = "CL out 0 50f\nCP in gp 10p\nRGP gp vbp 10k\nVBP vbp 0 {vbp}\nXMP sum gp vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fp}"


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
    if design.complement:
        deck = deck.replace("CL out 0 50f", COMPLEMENT)
        fill.update(vbp=design.vdd - points["complement"]["vgs"], wp=design.complement.w * design.complement.fingers, fp=design.complement.fingers)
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
    result = {"gain_db": 15.25, "s11_db": -11.5, "s11_4g_db": -8.25, "nf_db": 3.125, "current_ma": 6.5,
              "headroom_mv": {"m1": 120.0, "m4": 71.0}, "nodes": {"in": 0.41, "out": 0.65}, "shares": {"RB": 0.2, "M2": 0.25}, "cin_ff": 612.0,
              "headroom_high_mv": {"m1": 95.0, "m2": 40.0}, "headroom_low_supply_mv": "M4 does not reach 5 mA"}
    path = tmp_path / "analysis.rst"
    analysis.write_document({design: {"typical": result, "fast_hot": dict(result, nf_db=4.5)}}, path)
    text = path.read_text()
    print(text[-800:])
    for figure in ("15.25", "-11.50", "-8.25", "3.12", "4.50", "6.50", "71 (M4)", "0.41", "0.65", "0.200", "0.250", "612", "40 (M2)",
                   "none, M4 does not reach 5 mA"):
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
    design = next(design for design in analysis.load_designs() if design.name == "complement")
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
        output = kitspice.run(["signoff", "sim", "signoff/lna.toml", name, "--corner", "typical", "--samples", "0", "-D", "drawn="])
        bench.update(kitspice.figures(output, figures))
    frequencies, s = sparam_post.load(ROOT / "build" / "signoff" / "lna.sim.sparam" / "spec" / "sparam" / "typical" / "lna.s2p")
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
    assert abs(pairs["gain, dB"][0] - pairs["gain, dB"][1]) < 1.0
    assert abs(pairs["NF at 1 GHz, dB"][0] - pairs["NF at 1 GHz, dB"][1]) < 0.5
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
