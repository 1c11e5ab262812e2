# MOS drift against the hand calculation

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "sg13g2_nmos_w5_l0p13_f10"
sys.path.insert(0, str(ROOT / "benches"))

import kitspice  # noqa: E402
import wiring  # noqa: E402


def test_two_fingers_by_hand():
    source, drain = wiring.series_resistance(CASES / "wiring_two_fingers.spice")
    assert source == pytest.approx(1.5)
    assert drain == pytest.approx(3.0)


def test_drift_formula_by_hand():
    assert wiring.drift_pct(0.01, 0.0, 0.0, 1.0, 0.0) == pytest.approx(100 * (1 - 1 / 1.01))
    assert wiring.drift_pct(0.0, 0.0, 0.001, 0.0, 10.0) == pytest.approx(100 * (1 - 1 / 1.01))


@pytest.mark.parametrize("value", [math.nan, -1.0, "1"])
def test_drift_formula_refuses(value):
    with pytest.raises(ValueError):
        wiring.drift_pct(0.01, 0.0, 0.0, value, 0.0)


@pytest.mark.parametrize("old, new", [
    ("R2 D d1 3.0", "R2 D d1 three"),
    ("R2 D d1 3.0", "R2 D d1 -3.0"),
    ("R2 D d1 3.0", "R2 Q d1 3.0"),
    (".subckt pair D G S B", ".subckt pair Q G S B"),
    ("C0 d1 s1 1f", "L0 d1 s1 1n"),
    ("X1 s2 G d1 B", "X1 s2 G q1 B"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        wiring.series_resistance(kitspice.variant(tmp_path, "wiring_two_fingers.spice", old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        wiring.series_resistance(tmp_path / "none.spice")


def _small_signal(tmp_path):
    labels = {key: f"@n.xref.nsg13_lv_nmos[{key}]" for key in ("gm", "gmb", "gds")}
    found = kitspice.deck(tmp_path, "mos_small_signal.sp", [kitspice.library()], list(labels.values()))
    return {key: found[label] for key, label in labels.items()}


def test_bench_matches_hand_calculation(tmp_path):
    assert (ROOT / "build" / "sg13g2" / "gds" / f"{CELL}.gds").exists(), "run make build first"
    kitspice.run(["signoff", "extract", "signoff/sg13_tile.toml", CELL])
    source, drain = wiring.series_resistance(ROOT / "build" / "extracted" / f"{CELL}.spice")
    print(f"source {source:.4f} ohm, drain {drain:.4f} ohm")
    hand = wiring.drift_pct(**_small_signal(tmp_path), source_ohm=source, drain_ohm=drain)
    text = kitspice.run(["signoff", "sim", "signoff/sg13_tile.toml", "mos", "--corner", "typical"])
    bench = kitspice.figures(text, ["current_drift_pct"])["current_drift_pct"]
    print(f"bench {bench:.4f} %, hand {hand:.4f} %")
    assert bench == pytest.approx(hand, rel=0.1)
