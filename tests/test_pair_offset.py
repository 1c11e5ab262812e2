# Pair offset against the hand calculation

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "build" / "sg13g2" / "benches" / "pair.spice"
LIMITS = ROOT / "signoff" / "sg13_tile.limits.toml"
MODEL = "sg13_lv_nmos"
sys.path.insert(0, str(ROOT / "benches"))

import kitspice  # noqa: E402
import wiring  # noqa: E402
from hebrix import spice  # noqa: E402


# Wiring by hand

@pytest.mark.parametrize("case, first_ohm, second_ohm", [
    ("pair_first_worse.spice", (1.875, 2.0), (1.75, 1.0)),
    ("pair_second_worse.spice", (1.0, 1.0), (2.0, 1.5)),
])
def test_device_wiring_by_hand(case, first_ohm, second_ohm):
    print("reading", case)
    first, second = wiring.pair_resistance(CASES / case)
    print(f"first {first}, second {second}")
    assert first == pytest.approx(first_ohm)
    assert second == pytest.approx(second_ohm)


def test_offset_formula_by_hand():
    source, drain = wiring.offset_shares(1e-3, 2.5e-4, 1e-4, 1e-4, (1.875, 2.0), (1.75, 1.0))
    assert source == pytest.approx(-1.35 * 1e-4 * 0.125)
    assert drain == pytest.approx(-0.1 * 1e-4)
    source, drain = wiring.offset_shares(1e-3, 2.5e-4, 1e-4, 1e-4, (1.0, 1.0), (2.0, 1.5))
    assert source == pytest.approx(1.35 * 1e-4)
    assert drain == pytest.approx(0.1 * 1e-4 * 0.5)


@pytest.mark.parametrize("gm", [0.0, -1e-3, float("nan")])
def test_offset_formula_refuses(gm):
    with pytest.raises(ValueError):
        wiring.offset_shares(gm, 0.0, 0.0, 1e-4, (1.0, 1.0), (1.0, 1.0))


@pytest.mark.parametrize("old, new", [
    ("RD1 D1 d1 2.0", "RD1 D1 d1 two"),
    ("RD1 D1 d1 2.0", "RD1 D1 d1 -2.0"),
    ("X4 d2 g2 s3 B sg13_lv_nmos w=1u l=0.5u", "X4 d2 g2 s3"),
    ("C1 d1 s1 1f", "L1 d1 s1 1n"),
    (".subckt pair D1 D2 G1 G2 S B", ".subckt pair D1 D2 G1 G2 S"),
    (".subckt pair D1 D2 G1 G2 S B", ".subckt pair D1 Q G1 G2 S B"),
    ("X1 d1 g1 s1 B", "X1 d1 g1 q1 B"),
    ("X1 d1 g1 s1 B", "X1 d1 g2 s1 B"),
    ("X5 s0 B s1 B", "X5 s0 g1 s1 B"),
    ("RD2 D2 d2 1.0", "RD2 D2 d1 1.0"),
    ("RD2 D2 d2 1.0", "RD2 S d2 1.0"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    print(f"reading the case with {new!r} in place of {old!r}")
    with pytest.raises(ValueError):
        wiring.pair_resistance(kitspice.variant(tmp_path, "pair_first_worse.spice", old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        wiring.pair_resistance(tmp_path / "none.spice")


# Bench against hand

def _device(cell):
    cards = {}
    for line in (ROOT / "build" / "sg13g2" / "spice" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XM1", "XM2"):
            cards[words[0]] = words[5:]
    assert set(cards) == {"XM1", "XM2"}, f"{cell} lists no XM1 and XM2"
    assert cards["XM1"] == cards["XM2"], f"{cell} has unequal devices {cards}"
    assert cards["XM1"][0] == MODEL, f"{cell} is not made of {MODEL}"
    values = dict(word.split("=") for word in cards["XM1"][1:])
    return {key: spice.number(values[key]) for key in ("w", "l", "ng")}


def _small_signal(tmp_path, device, corner):
    lines = [
        kitspice.library(corner["process"]),
        f".param vdd={corner['vdd']} width={device['w']:g} length={device['l']:g} gates={device['ng']:g}",
        f".temp {corner['temp']}",
    ]
    labels = {"amps": "i(vm1)", "other_amps": "i(vm2)", **{key: f"@n.xm1.nsg13_lv_nmos[{key}]" for key in ("gm", "gmb", "gds")}}
    found = kitspice.deck(tmp_path, "pair_small_signal.sp", lines, list(labels.values()))
    values = {key: found[label] for key, label in labels.items()}
    assert values.pop("other_amps") == pytest.approx(values["amps"], rel=1e-6)
    return values


def test_bench_matches_hand_calculation(tmp_path):
    match = re.search(r"^XDUT( \S+){6} (\S+)$", DECK.read_text(), re.MULTILINE)
    assert match, f"{DECK} has no XDUT with six nets"
    cell = match[2]
    assert (ROOT / "build" / "sg13g2" / "gds" / f"{cell}.gds").exists(), "run make build first"
    [corner] = [row for row in tomllib.loads(LIMITS.read_text())["corner"] if row["name"] == "typical"]
    print(f"bench cell {cell}, corner {corner}")

    # Read the wiring of both devices
    kitspice.run(["signoff", "extract", "signoff/sg13_tile.toml", cell])
    first, second = wiring.pair_resistance(ROOT / "build" / "extracted" / f"{cell}.spice")
    print(f"device 1 source {first[0]:.4f} ohm, drain {first[1]:.4f} ohm")
    print(f"device 2 source {second[0]:.4f} ohm, drain {second[1]:.4f} ohm")

    # Work out the offset by hand from the kit device
    device = _device(cell)
    print(f"kit device {MODEL} w={device['w']:g} l={device['l']:g} ng={device['ng']:g}")
    values = _small_signal(tmp_path, device, corner)
    print(", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    source, drain = wiring.offset_shares(**values, first=first, second=second)
    hand = 1e6 * (source + drain)
    print(f"hand {hand:.3f} uV, source share {1e6 * source:.3f} uV, drain share {1e6 * drain:.3f} uV")

    # Run the bench, which prints the magnitude of the rise of gate 2
    text = kitspice.run(["signoff", "sim", "signoff/sg13_tile.toml", "pair", "--corner", "typical", "-j", "1", "--out", str(tmp_path / "signoff")])
    bench = kitspice.figures(text, ["offset_uv"])["offset_uv"]
    print(f"bench {bench:.3f} uV, hand {abs(hand):.3f} uV")
    assert bench == pytest.approx(abs(hand), rel=0.2)
