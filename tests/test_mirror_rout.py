# Mirror output resistance against the hand calculation

import math
from pathlib import Path

import pytest

import kitspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "sg13g2_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1"
BENCH = ROOT / "build" / "sg13g2" / "benches" / "mirror.spice"
SCHEMATIC = ROOT / "build" / "sg13g2" / "spice" / f"{CELL}.spice"
STIMULUS = ("IREF", "VOUT", "ECASC", "VLIFT", "VDD")
PRINTED = {
    "amps": "-i(vout)",
    "gds2": "@n.xm2.nsg13_lv_nmos[gds]",
    "vds2": "@n.xm2.nsg13_lv_nmos[vds]",
    "vdss2": "@n.xm2.nsg13_lv_nmos[vdss]",
    "gm4": "@n.xm4.nsg13_lv_nmos[gm]",
    "gmb4": "@n.xm4.nsg13_lv_nmos[gmb]",
    "gds4": "@n.xm4.nsg13_lv_nmos[gds]",
    "vds4": "@n.xm4.nsg13_lv_nmos[vds]",
    "vdss4": "@n.xm4.nsg13_lv_nmos[vdss]",
    "rout_ohm": "rout_ohm",
}


def cascode_rout_ohm(gm, gmb, gds, gds_below):
    """Output resistance of a device with its gate held and 1/gds_below under its source."""
    for name, value in (("gm", gm), ("gmb", gmb), ("gds", gds), ("gds_below", gds_below)):
        if isinstance(value, bool) or not (isinstance(value, float | int) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} is not a finite value of at least 0")
    for name, value in (("gds", gds), ("gds_below", gds_below)):
        if not value > 0:
            raise ValueError(f"{name} = {value!r} is not above 0")
    ro, below = 1 / gds, 1 / gds_below
    return ro + below + (gm + gmb) * ro * below


def _cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))}


def _kit_deck(tmp_path):
    found = kitspice.deck(tmp_path, "mirror_small_signal.sp", [kitspice.library()], list(PRINTED.values()))
    return {key: found[label] for key, label in PRINTED.items()}


def _hand(values):
    return cascode_rout_ohm(values["gm4"], values["gmb4"], values["gds4"], values["gds2"])


# Formula

def test_cascode_formula_by_hand():
    assert cascode_rout_ohm(1e-3, 0.0, 1e-5, 1e-5) == pytest.approx(1e5 + 1e5 + 1e-3 * 1e10)
    assert cascode_rout_ohm(1e-3, 2e-4, 1e-5, 2e-5) == pytest.approx(1e5 + 5e4 + 1.2e-3 * 5e9)
    assert cascode_rout_ohm(0.0, 0.0, 1e-5, 1e-5) == pytest.approx(2e5)


@pytest.mark.parametrize("change", [{"gm": math.nan}, {"gmb": -1e-4}, {"gds": 0.0}, {"gds_below": "1e-5"}, {"gm": True}, {"gds_below": math.inf}])
def test_cascode_formula_refuses(change):
    given = {"gm": 1e-3, "gmb": 1e-4, "gds": 1e-5, "gds_below": 1e-5, **change}
    with pytest.raises(ValueError, match=next(iter(change))):
        cascode_rout_ohm(**given)


# Kit deck against the bench

def test_kit_deck_matches_the_bench_circuit():
    assert BENCH.exists() and SCHEMATIC.exists(), "build/sg13g2 is not built"
    bench, deck, schematic = (_cards(path.read_text()) for path in (BENCH, CASES / "mirror_small_signal.sp", SCHEMATIC))
    assert bench["XDUT"][1:] == ["in", "out", "casc", "0", "0", CELL]
    for name in STIMULUS:
        print(f"{name}: {' '.join(deck[name])}")
        assert deck[name] == bench[name], f"{name} differs from the bench"
    for name in ("XM1", "XM2", "XM3", "XM4"):
        assert deck[name][5:] == schematic[name][5:], f"{name} differs from {CELL}"


# Hand calculation against the kit deck

def test_hand_matches_kit_deck(tmp_path):
    values = _kit_deck(tmp_path)
    print(", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    assert values["amps"] == pytest.approx(80e-6, rel=0.02), "the kit deck is off the bench's bias"

    # Keep both output devices in saturation, or the hand formula does not hold
    for device in ("2", "4"):
        margin = values[f"vds{device}"] - values[f"vdss{device}"]
        print(f"XM{device} sits {1000 * margin:.1f} mV above its saturation voltage")
        assert margin > 0, f"XM{device} is out of saturation"
    hand = _hand(values)
    print(f"hand {hand / 1e6:.4f} Mohm, kit deck {values['rout_ohm'] / 1e6:.4f} Mohm")
    assert values["rout_ohm"] == pytest.approx(hand, rel=0.02)


# Bench against the hand calculation

def test_bench_matches_hand_calculation(tmp_path):
    assert (ROOT / "build" / "sg13g2" / "gds" / f"{CELL}.gds").exists(), "build/sg13g2 is not built"
    (tmp_path / "kit").mkdir()
    hand = _hand(_kit_deck(tmp_path / "kit"))
    out = tmp_path / "signoff"
    text = kitspice.run(["signoff", "sim", "signoff/sg13_tile.toml", "mirror", "--corner", "typical", "--out", str(out), "-j", "1"])

    # Check the run's supply and temperature against the kit deck's
    run = (out / "spec" / "mirror" / "typical" / "run.sp").read_text().splitlines()
    assert ".param vdd=1.2" in run and ".temp 27" in run, "the bench ran away from 1.2 V and 27 C"
    bench = kitspice.figures(text, ["rout_mohm"])["rout_mohm"] * 1e6
    print(f"bench {bench / 1e6:.4f} Mohm, hand {hand / 1e6:.4f} Mohm")
    assert bench == pytest.approx(hand, rel=0.25)
