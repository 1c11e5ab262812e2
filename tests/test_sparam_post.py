# LNA S-parameter post script

import math
import os
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from hebrix import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "lna" / "sparam_post.py"
NGSPICE_FILE = CASES / "sparam_tee_ngspice.s2p"
NAMES = ("k_min", "delta_max", "s11_worst_db", "s11_worst_4g_db")
GHZ = 1e9


def run(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT, env=environment)
    print(result.stdout, result.stderr, sep="")
    return result


def figures(result):
    """The four figures of a run, each printed once; a failed run or a missing figure fails."""
    assert result.returncode == 0, result.stderr
    return spice.figures(result.stdout, NAMES)


def refused(result, reason):
    assert result.returncode != 0, "the script took a file it should refuse"
    assert reason in result.stderr, f"the script failed for another reason than {reason!r}"
    assert not any(f"{name} = " in result.stdout for name in NAMES), "a failed run printed figures"


def db(size):
    return 20 * math.log10(size)


def write(path, rows, option="# Hz S RI R 50"):
    """A two-port Touchstone file at path from rows of (hertz, S11, S21, S12, S22)."""
    lines = ["!2-port S-parameter file", option]
    for hertz, *values in rows:
        lines.append(f" {hertz:.12e} " + " ".join(f"{complex(value).real: .9e} {complex(value).imag: .9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def tee_lines():
    return NGSPICE_FILE.read_text().splitlines(keepends=True)


def data_lines(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith(("!", "#"))]


# Matched attenuator by hand

def test_pad_by_hand():
    # Split the pi pad of 150, 37.4 and 150 ohm into even and odd halves in 50 ohm
    even = Fraction(150 - 50, 150 + 50)
    odd_ohm = Fraction(150) * Fraction(187, 10) / (150 + Fraction(187, 10))
    odd = (odd_ohm - 50) / (odd_ohm + 50)
    assert even == Fraction(1, 2) and odd_ohm == Fraction(28050, 1687) and odd == Fraction(-563, 1124)

    # Rebuild the matrix of the symmetric two-port
    s11 = (even + odd) / 2
    s21 = (even - odd) / 2
    assert s11 == Fraction(-1, 2248) and s21 == Fraction(1125, 2248)

    # Work delta and K
    delta = s11 * s11 - s21 * s21
    assert delta == (s11 - s21) * (s11 + s21) == Fraction(-1126, 2248) * Fraction(1124, 2248) == Fraction(-563, 2248)
    k = (1 - 2 * s11**2 + delta**2) / (2 * s21**2)
    assert k == Fraction(2248**2 - 2 + 563**2, 2 * 1125**2) == Fraction(5370471, 2531250) == Fraction(596719, 281250)
    print(f"hand: S11 {float(s11):.9f}, S21 {float(s21):.9f}, |delta| {float(-delta):.9f}, K {float(k):.9f}")

    found = figures(run(CASES / "sparam_pad.s2p"))
    assert found["k_min"] == pytest.approx(float(k), abs=1e-6)
    assert found["delta_max"] == pytest.approx(float(-delta), abs=1e-6)
    assert found["s11_worst_db"] == pytest.approx(db(1 / 2248), abs=1e-6)
    assert found["s11_worst_4g_db"] == pytest.approx(db(1 / 2248), abs=1e-6)


@pytest.mark.parametrize("case", ["sparam_pad_ghz_ma.s2p", "sparam_pad_mhz_db.s2p"])
def test_pad_in_other_units_and_formats(case):
    plain = figures(run(CASES / "sparam_pad.s2p"))
    other = figures(run(CASES / case))
    for name in NAMES:
        print(f"{name}: Hz RI {plain[name]:.10g}, {case} {other[name]:.10g}")
        assert other[name] == pytest.approx(plain[name], rel=1e-9)


# Stability factor near 1

@pytest.mark.parametrize("case", ["sparam_k_under_first.s2p", "sparam_k_under_second.s2p"])
def test_k_just_under_one(case):
    # Take |S21| = 2 and S22 = 0, so delta = -S12*S21 and K = (1 - |S11|^2 + |delta|^2) / (2 |delta|)
    dip = (1 - 0.5001**2 + 0.5**2) / (2 * 0.5)
    shallow = (1 - 0.4001**2 + 0.6**2) / (2 * 0.6)
    assert dip == pytest.approx(0.99989999, abs=1e-12) and shallow == pytest.approx(1.19991999 / 1.2, abs=1e-12)
    print(f"hand: K {dip:.9f} with |delta| 0.5, K {shallow:.9f} with |delta| 0.6")

    found = figures(run(CASES / case))
    assert found["k_min"] < 1
    assert found["k_min"] == pytest.approx(dip, abs=1e-9)
    assert found["delta_max"] == pytest.approx(0.6, abs=1e-9)


def test_k_just_over_one():
    least = (1 - 0.3999**2 + 0.6**2) / (2 * 0.6)
    other = (1 - 0.4999**2 + 0.5**2) / (2 * 0.5)
    assert least == pytest.approx(1.20007999 / 1.2, abs=1e-12) and other == pytest.approx(1.00009999, abs=1e-12)
    print(f"hand: K {least:.9f} at 1 GHz, {other:.9f} elsewhere")

    found = figures(run(CASES / "sparam_k_over.s2p"))
    assert found["k_min"] > 1
    assert found["k_min"] == pytest.approx(least, abs=1e-9)
    assert found["delta_max"] == pytest.approx(0.6, abs=1e-9)


# Worst S11 in each band

@pytest.mark.parametrize("case, band, wide", [
    ("sparam_s11_peak_above_band.s2p", 0.3, 0.6),
    ("sparam_s11_peak_in_band.s2p", 0.6, 0.6),
])
def test_worst_s11_in_both_orders(case, band, wide):
    found = figures(run(CASES / case))
    print(f"expected {db(band):.4f} dB to 2.4 GHz and {db(wide):.4f} dB to 4 GHz")
    assert found["s11_worst_db"] == pytest.approx(db(band), abs=1e-6)
    assert found["s11_worst_4g_db"] == pytest.approx(db(wide), abs=1e-6)


# Place the larger S11 10 Hz past the edge, which lies beyond the script's edge slack of 1e-9.
@pytest.mark.parametrize("edge, past, band, wide", [
    (0.3 * GHZ, 0.3 * GHZ - 10, 0.5, 0.5),
    (2.4 * GHZ, 2.4 * GHZ + 10, 0.5, 0.7),
    (4.0 * GHZ, 4.0 * GHZ + 10, 0.1, 0.5),
], ids=["0.3GHz", "2.4GHz", "4GHz"])
def test_band_edges_are_inclusive(tmp_path, edge, past, band, wide):
    hertz = sorted({0.01 * GHZ, 0.3 * GHZ - 10, 0.3 * GHZ, 1 * GHZ, 2.4 * GHZ, 2.4 * GHZ + 10, 3 * GHZ, 4 * GHZ,
                    4 * GHZ + 10, 10 * GHZ})
    size = {point: 0.5 if point == edge else 0.7 if point == past else 0.1 for point in hertz}
    path = write(tmp_path / "edge.s2p", [(point, size[point], 0.1, 0.1, 0) for point in hertz])
    found = figures(run(path))
    assert found["s11_worst_db"] == pytest.approx(db(band), abs=1e-6)
    assert found["s11_worst_4g_db"] == pytest.approx(db(wide), abs=1e-6)


# ngspice's own Touchstone file against the hand values

def test_ngspice_tee_by_hand(tmp_path):
    # Take the Z matrix of the T pad of 25, 100 and 10 ohm, normalised to 50 ohm
    z11, z22, z12 = Fraction(125, 50), Fraction(110, 50), Fraction(100, 50)
    determinant = (z11 + 1) * (z22 + 1) - z12 * z12
    assert determinant == Fraction(7, 2) * Fraction(16, 5) - 4 == Fraction(36, 5)

    # Turn it into S parameters, delta and K
    s11 = ((z11 - 1) * (z22 + 1) - z12 * z12) / determinant
    s22 = ((z11 + 1) * (z22 - 1) - z12 * z12) / determinant
    s21 = 2 * z12 / determinant
    assert (s11, s22, s21) == (Fraction(1, 9), Fraction(1, 36), Fraction(5, 9))
    delta = s11 * s22 - s21 * s21
    assert delta == Fraction(1, 324) - Fraction(100, 324) == Fraction(-11, 36)
    k = (1 - s11**2 - s22**2 + delta**2) / (2 * s21 * s21)
    assert k == Fraction(1296 - 16 - 1 + 121, 1296) / Fraction(50, 81) == Fraction(7, 4)
    print(f"hand: S11 {float(s11):.7f}, S22 {float(s22):.7f}, S21 {float(s21):.7f}, |delta| {float(-delta):.7f}, K {k}")

    # Run the deck
    shutil.copy(CASES / "sparam_tee.sp", tmp_path / "sparam_tee.sp")
    spice.run("sparam_tee.sp", tmp_path)
    written = tmp_path / "sparam_tee.s2p"
    assert written.exists(), "ngspice wrote no Touchstone file"
    text = written.read_text()

    # Check the header and compare the data with the stored copy
    lines = [line.split() for line in text.splitlines()]
    assert ["#", "Hz", "S", "RI", "R", "50"] in lines, "ngspice wrote another option line"
    assert "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22".split() in lines
    assert data_lines(text) == data_lines(NGSPICE_FILE.read_text()), "ngspice wrote other data than the stored copy"
    print(f"ngspice wrote {len(data_lines(text))} points, equal to the stored copy")

    # Compare both files' figures with the hand values, within ngspice's seven digits
    for path in (written, NGSPICE_FILE):
        found = figures(run(path))
        assert found["k_min"] == pytest.approx(float(k), rel=1e-5)
        assert found["delta_max"] == pytest.approx(float(-delta), rel=1e-5)
        assert found["s11_worst_db"] == pytest.approx(db(1 / 9), abs=1e-4)
        assert found["s11_worst_4g_db"] == pytest.approx(db(1 / 9), abs=1e-4)


# Default file

def test_default_file_in_signoff_dir(tmp_path):
    shutil.copy(CASES / "sparam_pad.s2p", tmp_path / "lna.s2p")
    found = figures(run(signoff_dir=tmp_path))
    assert found["k_min"] == pytest.approx(596719 / 281250, abs=1e-6)


def test_default_file_missing_fails(tmp_path):
    refused(run(signoff_dir=tmp_path), "no such file")


def test_no_file_and_no_signoff_dir_fails():
    refused(run(), "SIGNOFF_DIR is not set")


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    refused(run(tmp_path / "absent.s2p"), "no such file")


@pytest.mark.parametrize("case, reason", [
    ("sparam_truncated.s2p", "ends in the middle of a line"),
    ("sparam_unit_garbled.s2p", "the option line '# Hx S RI R 50'"),
    ("sparam_unit_missing.s2p", "ahead of any option line"),
    ("sparam_short_band.s2p", "short of the match band from 300 MHz to 4 GHz"),
    ("sparam_nan.s2p", "line 26 holds nan"),
    ("sparam_one_port.s2p", "holds 3 numbers where a two-port line holds 9"),
])
def test_bad_fixture_fails(case, reason):
    refused(run(CASES / case), reason)


@pytest.mark.parametrize("marker, tail, reason", [
    (" 6.309573e+09", "", "short of the stability band from 10 MHz to 10 GHz"),
    (" 6.309573e+09", " 6.309573e+09   1.111111e-01   0.000000e+00   5.555556e-01   0.000000e+00\n", "holds 5 numbers"),
    (" 6.309573e+09", " 6.309573e+09   1.111111e-01   0.0", "ends in the middle of a line"),
    (" 1.000000e+07", "", "holds no data"),
    ("# Hz", "", "has no option line"),
], ids=["at_a_line", "inside_a_line_with_newline", "inside_a_number", "before_the_data", "before_the_option_line"])
def test_truncated_ngspice_file_fails(tmp_path, marker, tail, reason):
    text = NGSPICE_FILE.read_text()
    kept = text[:text.index(marker)] + tail
    path = tmp_path / "cut.s2p"
    path.write_text(kept)
    print(f"kept {len(kept)} of {len(text)} characters")
    refused(run(path), reason)


@pytest.mark.parametrize("option, reason", [
    ("# Hz S RI R 75", "refers the file to 75 ohm"),
    ("# Hz Y RI R 50", "is not '#"),
    ("# Hz S RJ R 50", "is not '#"),
    ("# Hz S RI", "is not '#"),
    ("# S RI R 50 Hz", "is not '#"),
    ("#", "is not '#"),
], ids=["75ohm", "y_parameters", "format", "short", "reordered", "empty"])
def test_garbled_option_line_fails(tmp_path, option, reason):
    path = tmp_path / "option.s2p"
    path.write_text(NGSPICE_FILE.read_text().replace("# Hz S RI R 50", option))
    refused(run(path), reason)


def test_second_option_line_fails(tmp_path):
    lines = tee_lines()
    lines.insert(10, "# GHz S RI R 50\n")
    path = tmp_path / "twice.s2p"
    path.write_text("".join(lines))
    refused(run(path), "is a second option line")


@pytest.mark.parametrize("word", ["-nan", "inf", "NaN", "1e999", "0x1p-3", "1_0"])
def test_word_that_is_not_a_finite_number_fails(tmp_path, word):
    text = NGSPICE_FILE.read_text()
    line = " 1.000000e+09   1.111111e-01   0.000000e+00   5.555556e-01"
    path = tmp_path / "word.s2p"
    path.write_text(text.replace(line, line.replace("5.555556e-01", word)))
    result = run(path)
    refused(result, "line 26 holds" if word != "1e999" else "beyond the range of a double")


def test_wrong_port_count_in_name_fails(tmp_path):
    shutil.copy(NGSPICE_FILE, tmp_path / "tee.s3p")
    refused(run(tmp_path / "tee.s3p"), "is not named .s2p")


def test_falling_frequency_fails(tmp_path):
    lines = tee_lines()
    at = next(index for index, line in enumerate(lines) if line.startswith(" 1.000000e+09"))
    lines[at], lines[at + 1] = lines[at + 1], lines[at]
    path = tmp_path / "falling.s2p"
    path.write_text("".join(lines))
    refused(run(path), "do not rise")


@pytest.mark.parametrize("start, reason", [
    (0.5 * GHZ, "short of the match band from 300 MHz to 2.4 GHz"),
    (0.1 * GHZ, "short of the stability band from 10 MHz to 10 GHz"),
])
def test_late_start_fails(tmp_path, start, reason):
    hertz = [start, 1 * GHZ, 2.4 * GHZ, 4 * GHZ, 10 * GHZ]
    refused(run(write(tmp_path / "late.s2p", [(point, 0.2, 0.5, 0.5, 0.2) for point in hertz])), reason)


def test_no_point_in_a_band_fails(tmp_path):
    hertz = [0.01 * GHZ, 0.2 * GHZ, 2.5 * GHZ, 4 * GHZ, 10 * GHZ]
    refused(run(write(tmp_path / "gap.s2p", [(point, 0.2, 0.5, 0.5, 0.2) for point in hertz])),
            "has no point in the match band from 300 MHz to 2.4 GHz")


def test_unilateral_point_fails(tmp_path):
    hertz = [0.01 * GHZ, 0.3 * GHZ, 1 * GHZ, 2.4 * GHZ, 4 * GHZ, 10 * GHZ]
    rows = [(point, 0.2, 0.5, 0 if point == 1 * GHZ else 0.01, 0.2) for point in hertz]
    refused(run(write(tmp_path / "one_way.s2p", rows)), "S12*S21 of 0 at 1 GHz")


def test_perfect_match_fails(tmp_path):
    hertz = [0.01 * GHZ, 0.3 * GHZ, 1 * GHZ, 2.4 * GHZ, 4 * GHZ, 10 * GHZ]
    rows = [(point, 0, 0.5, 0.5, 0) for point in hertz]
    refused(run(write(tmp_path / "matched.s2p", rows)), "has S11 of 0 throughout the band of s11_worst_db")


def test_comment_that_scikit_rf_reads_as_port_impedance_fails(tmp_path):
    # Follow each data line with the comment that an HFSS file carries, which scikit-rf takes for z0
    lines = [line + ("! Port Impedance 75 0 75 0\n" if line.startswith(" ") else "") for line in tee_lines()]
    path = tmp_path / "impedance.s2p"
    path.write_text("".join(lines))
    refused(run(path), "scikit-rf reads reference impedances other than 50 ohm")
