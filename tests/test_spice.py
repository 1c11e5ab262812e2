# ngspice runner and figure reader

import os
import shutil
import subprocess
import sys

import pytest

from hebrix import spice
from kitspice import CASES, KIT, NGSPICE, ROOT


def deck(folder, case):
    """A case deck in folder as run.sp beside the kit's .spiceinit."""
    shutil.copy(CASES / case, folder / "run.sp")
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")
    print(f"running {case}")
    return "run.sp"


def stand_in(folder, script):
    """A PATH whose ngspice is a shell script."""
    tools = folder / "tools"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return {"PATH": f"{tools}:{os.environ['PATH']}"}


# Reading printed figures

def test_good_deck_figure_is_read(tmp_path):
    gm = "@n.xd.nsg13_lv_nmos[gm]"
    found = spice.run(deck(tmp_path, "spice_kit.sp"), tmp_path, [gm, "error_count", "ratio_error_pct"], environment={"PDK": KIT.process}).figures
    print(found)
    assert 1e-4 < found[gm] < 1e-3
    assert found["error_count"] == 0.0 and found["ratio_error_pct"] == 1.5


@pytest.mark.parametrize("text, value", [
    ("vout = 1.250000e+00\n", 1.25), ("vout=-2.5e-3\n", -2.5e-3), ("vout = .5\n", 0.5), ("vout = 3\n", 3.0),
    ("vout_db = 9\nvout = 7.0e+00\n", 7.0),
])
def test_plain_values_are_read(text, value):
    assert spice.figures(text, ["vout"]) == {"vout": value}


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3", "1.0 at= 2e-9", "3.1e-01 V", "1.0,\t2.0", "5m", ""])
def test_garbled_value_fails(value):
    with pytest.raises(spice.SpiceError, match="which is no number"):
        spice.figures(f"vout = {value}\n", ["vout"])


@pytest.mark.parametrize("text, count", [("", 0), ("vout_db = 1\n", 0), ("vout = 1\nvout = 2\n", 2)])
def test_missing_or_repeated_figure_fails(text, count):
    with pytest.raises(spice.SpiceError, match=f"printed vout {count} times"):
        spice.figures(text, ["vout"])


# Error lines

@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xd d g 0 0 sg13_lv_nmoz w=1u l=0.13u ng=1",
    "ERROR: fatal error in ngspice, exit(1)",
    "PPerror: syntax error in line segment",
    "Error on line 4 or its substitute:",
    "Error: measure  crossing  when(WHEN) : out of interval",
    "tran simulation(s) aborted",
])
def test_error_lines_are_found(line):
    assert spice.errors(f"Note: No compatibility mode selected!\n{line}\n") == [line]


@pytest.mark.parametrize("line", [
    "error_count = 3.000000e+00", "ratio_error_pct = 4.6e-01", "error[0] = 1", "error = 2",
    "Warning: redefinition of .subckt twice, ignored", "Note: Simulation executed from .control section",
])
def test_figures_and_warnings_are_no_errors(line):
    assert spice.errors(line + "\n") == []


@pytest.mark.parametrize("case, words", [
    ("spice_unknown_model.sp", "unknown subckt"),
    ("spice_bad_include.sp", "Could not find include file"),
    ("spice_control_error.sp", "out of interval"),
])
def test_failing_deck_fails(tmp_path, case, words):
    with pytest.raises(spice.SpiceError, match=words) as error:
        spice.run(deck(tmp_path, case), tmp_path, log="run.log", environment={"PDK": KIT.process})
    print(error.value)
    assert words in (tmp_path / "run.log").read_text()


def test_error_inside_control_fails_though_ngspice_exits_0(tmp_path):
    with pytest.raises(spice.SpiceError, match="with exit 0: Error: measure"):
        spice.run(deck(tmp_path, "spice_control_error.sp"), tmp_path, ["peak"], log="run.log", environment={"PDK": KIT.process})
    assert "peak = 1" in (tmp_path / "run.log").read_text()


def test_figure_asked_for_but_not_printed_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed nothere 0 times"):
        spice.run(deck(tmp_path, "spice_kit.sp"), tmp_path, ["error_count", "nothere"], environment={"PDK": KIT.process})


# Runs that can't finish

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        spice.run("run.sp", tmp_path, environment={"PATH": str(tmp_path)})


def test_non_zero_exit_without_error_line_fails(tmp_path):
    environment = stand_in(tmp_path, "printf 'vout = 1\\n'\nexit 3\n")
    with pytest.raises(spice.SpiceError, match="exit 3"):
        spice.run("run.sp", tmp_path, ["vout"], environment=environment)


def test_time_out_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ran past 2 s"):
        spice.run(deck(tmp_path, "spice_long.sp"), tmp_path, timeout=2, environment={"PDK": KIT.process})


# Signoff run folders

def test_figures_are_read_across_the_logs(tmp_path):
    (tmp_path / "run.log").write_text("Warning: redefinition of .subckt twice, ignored\nav_min_db = 1.6745e+01\n")
    (tmp_path / "post.log").write_text("sparam_post: read 1000 points\nk_min = 334.67\n")
    assert spice.logged(tmp_path, ["av_min_db", "k_min"]) == {"av_min_db": 16.745, "k_min": 334.67}


def test_figure_in_two_logs_fails(tmp_path):
    (tmp_path / "run.log").write_text("k_min = 1\n")
    (tmp_path / "post.log").write_text("k_min = 2\n")
    with pytest.raises(spice.SpiceError, match="printed k_min 2 times"):
        spice.logged(tmp_path, ["k_min"])


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="holds none of"):
        spice.logged(tmp_path, ["k_min"])


# Kit folder

def test_kit_folder_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.kit_folder(KIT.process)


def test_kit_folder_must_hold_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match=f"holds no {KIT.process}"):
        spice.kit_folder(KIT.process)


@pytest.mark.parametrize("arguments", [
    ["lna/analysis.py", "--designs", "first_sizing", "--corners", "typical"],
    ["lna/parasitics.py", "tests/cases/parasitics", "vout", "--out", "OUT"],
])
def test_script_without_pdk_root_stops(tmp_path, arguments):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    command = [sys.executable, *(str(tmp_path) if argument == "OUT" else argument for argument in arguments)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
