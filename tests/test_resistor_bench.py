# Resistor bench against a hand calculation

import sys
from pathlib import Path

import pytest

from hebrix import network

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import kitspice  # noqa: E402

CELL = "sg13g2_res_w1_l5_u1x2_s_cc_d1"


FIGURES = ("r_one_ohm", "r_two_ohm", "ratio_error_pct")


def test_bench_matches_hand_calculation(tmp_path):
    assert (ROOT / "build" / "sg13g2" / "gds" / f"{CELL}.gds").exists(), "build/sg13g2 is not built"

    # Take each group from the kit's sheet and end resistance at the drawn w and l, with the extracted wiring
    kitspice.run(["signoff", "extract", "signoff/sg13_tile.toml", CELL, "-j", "1", "--out", str(tmp_path / "log"), "--to", str(tmp_path)])
    extracted = network.read(tmp_path / f"{CELL}.spice")
    hand = {"r_one_ohm": network.resistance(extracted, "A1", "B1"), "r_two_ohm": network.resistance(extracted, "A2", "B2")}
    hand["ratio_error_pct"] = 100 * abs(hand["r_two_ohm"] / (2 * hand["r_one_ohm"]) - 1)

    # Run the bench at the typical corner
    text = kitspice.run(["signoff", "sim", "signoff/sg13_tile.toml", "resistor_array", "--corner", "typical", "-j", "1",
                         "--out", str(tmp_path / "signoff")])
    bench = kitspice.figures(text, FIGURES)
    for name in FIGURES:
        print(f"{name}: bench {bench[name]:.6g}, hand {hand[name]:.6g}")
    assert bench["r_one_ohm"] == pytest.approx(hand["r_one_ohm"], rel=0.005)
    assert bench["r_two_ohm"] == pytest.approx(hand["r_two_ohm"], rel=0.005)
    assert bench["ratio_error_pct"] == pytest.approx(hand["ratio_error_pct"], abs=0.01)

