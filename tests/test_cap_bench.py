# Capacitor bench against a hand calculation

import sys
from pathlib import Path

import pytest

from hebrix import spice, spicefile
from hebrix.kits import sg13g2

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import kitspice  # noqa: E402

CELL = "sg13g2_cap_w15_l15_u1x4"


def cmim_ff(w, l):
    return 1e15 * (sg13g2.CAPACITOR_AREA * w * l + sg13g2.CAPACITOR_PERIMETER * 2 * (w + l))


def group_capacitance(path, net):
    """The capacitance in fF from every piece of net to all other nets, held at AC ground."""
    cards = [card.words for card in spicefile.read(path).cards if card.name[0] in "XCR"]
    assert cards, f"{path} holds no devices"

    # Join the pieces of each net through the extracted wiring
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for card in cards:
        if card[0].startswith("Rw"):
            parent[root(card[1])] = root(card[2])
    inside = lambda node: root(node) == root(net)

    # Add the devices and the wiring capacitance that cross the net's edge
    total = 0.0
    for card in cards:
        if card[0].startswith("X"):
            sizes = dict(word.split("=") for word in card[4:])
            assert card[3] == "cap_cmim", card
            value = cmim_ff(1e6 * spice.number(sizes["w"]), 1e6 * spice.number(sizes["l"]))
        elif card[0].startswith("C"):
            value = spice.number(card[3]) * 1e15
        else:
            continue
        if inside(card[1]) != inside(card[2]):
            total += value
    return total


FIGURES = ("c_one_ff", "c_two_ff", "ratio_error_pct")


def test_bench_matches_hand_calculation(tmp_path):
    assert (ROOT / "build" / "sg13g2" / "gds" / f"{CELL}.gds").exists(), "build/sg13g2 is not built"

    # Take each group from the model's area and perimeter capacitance with the extracted wiring capacitance
    kitspice.run(["signoff", "extract", "signoff/sg13_tile.toml", CELL, "-j", "1", "--out", str(tmp_path / "log"), "--to", str(tmp_path)])
    netlist = tmp_path / f"{CELL}.spice"
    hand = {"c_one_ff": group_capacitance(netlist, "TOP1"), "c_two_ff": group_capacitance(netlist, "TOP2")}
    hand["ratio_error_pct"] = 100 * abs(hand["c_two_ff"] / (4 * hand["c_one_ff"]) - 1)

    # Run the bench at the typical corner
    text = kitspice.run(["signoff", "sim", "signoff/sg13_tile.toml", "cap_array", "--corner", "typical", "-j", "1",
                         "--out", str(tmp_path / "signoff")])
    bench = kitspice.figures(text, FIGURES)
    for name in FIGURES:
        print(f"{name}: bench {bench[name]:.6g}, hand {hand[name]:.6g}")
    assert bench["c_one_ff"] == pytest.approx(hand["c_one_ff"], rel=0.01)
    assert bench["c_two_ff"] == pytest.approx(hand["c_two_ff"], rel=0.01)
    assert bench["ratio_error_pct"] == pytest.approx(hand["ratio_error_pct"], abs=0.1)


def test_hand_capacitance_of_a_small_netlist(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text("\n".join([
        ".subckt small T B",
        "X0 T__a B cap_cmim l=10u w=10u",
        "X1 B B cap_cmim l=10u w=10u",
        "Rw0 T T__a 10",
        "Cw0 T__a B 2e-15",
        "Cw1 T T__a 5e-15",
        ".ends small",
    ]))
    assert group_capacitance(path, "T") == pytest.approx(150 + 1.6 + 2)
    assert group_capacitance(path, "B") == pytest.approx(150 + 1.6 + 2)


@pytest.mark.parametrize("log", ["", "c_one_ff = 1\nc_two_ff = 2\n", "c_one_ff = x\nc_two_ff = 2\nratio_error_pct = 1\n"])
def test_missing_or_garbled_figures_fail(tmp_path, log):
    run = tmp_path / "spec" / "cap_array" / "typical"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    with pytest.raises(spice.SpiceError):
        kitspice.figures(f"Not a sign-off. Extracted netlists; runs in {tmp_path / 'spec'}\n", FIGURES)


def test_report_without_its_run_folder_fails():
    with pytest.raises(AssertionError):
        kitspice.figures("cap_array typical: c_one_ff=1, c_two_ff=2, ratio_error_pct=1\n", FIGURES)


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty T B\n.ends empty\n")
    with pytest.raises(AssertionError):
        group_capacitance(path, "T")
