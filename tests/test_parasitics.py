# Parasitic share study

import shutil
import sys

import pytest

from hebrix import spice
from kitspice import ROOT

sys.path.insert(0, str(ROOT / "lna"))

import parasitics  # noqa: E402

CASE = ROOT / "tests" / "cases" / "parasitics"


def copy_case(tmp_path, cells=None, deck=None):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    return folder


def divider(wiring_in, wiring_out):
    return 900 / (wiring_in + 900 + wiring_out + 900)


def test_shifts_match_the_divider_by_hand(tmp_path):
    rows = {label: (value, shift) for label, value, shift in parasitics.study(CASE, "vout", ["IN", "OUT"], tmp_path / "out")}
    for label, (value, shift) in rows.items():
        print(f"{label}: {value:.6f}, {shift:+.6f}")
    assert rows["as extracted"][0] == pytest.approx(divider(100, 50), abs=1e-6)
    assert rows["resistance of IN"][0] == pytest.approx(divider(0.1, 50), abs=1e-6)
    assert rows["resistance of OUT"][0] == pytest.approx(divider(100, 0.05), abs=1e-6)
    assert rows["resistance of every net"][0] == pytest.approx(divider(0.1, 0.05), abs=1e-6)
    assert rows["all wiring"][0] == pytest.approx(divider(0.1, 0.05), abs=1e-6)
    assert rows["resistance of IN"][1] > rows["resistance of OUT"][1] > 0
    assert rows["capacitance of IN"][1] == pytest.approx(0, abs=1e-9)


def test_missing_netlist_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(parasitics.StudyError, match="no such file"):
        parasitics.study(folder, "vout", [], tmp_path / "out")


def test_net_without_wiring_fails(tmp_path):
    with pytest.raises(parasitics.StudyError, match="net VDD"):
        parasitics.study(CASE, "vout", ["VDD"], tmp_path / "out")


def test_garbled_value_fails(tmp_path):
    cells = (CASE / "cells.spice").read_text().replace("Rw2 OUT__n1 OUT 50", "Rw2 OUT__n1 OUT fifty")
    with pytest.raises(parasitics.StudyError, match="no plain number"):
        parasitics.study(copy_case(tmp_path, cells=cells), "vout", [], tmp_path / "out")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(parasitics.StudyError, match="no .subckt lna_buffer"):
        parasitics.study(CASE, "vout", [], tmp_path / "out", cell="lna_buffer")


def test_failed_simulation_fails(tmp_path):
    deck = (CASE / "run.sp").read_text().replace("X1 in out 0 lna", "X1 in out 0 nocell")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        parasitics.study(copy_case(tmp_path, deck=deck), "vout", [], tmp_path / "out")


def test_figure_printed_twice_fails(tmp_path):
    deck = (CASE / "run.sp").read_text().replace("print vout", "print vout\nprint vout")
    with pytest.raises(spice.SpiceError, match="printed vout 2 times"):
        parasitics.study(copy_case(tmp_path, deck=deck), "vout", [], tmp_path / "out")
