# Two-tone post script on model signals

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lna"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import two_tone_model as model  # noqa: E402
import two_tone_post as post  # noqa: E402


def read(folder):
    power, found = post.figures(folder)
    print(f"low level {power:.3f} dBm: " + ", ".join(f"{name} {value:.4f}" for name, value in found.items()))
    return found


def test_cubic_reads_its_hand_intercept(tmp_path):
    model.write(tmp_path, a1=8.0, a3=-40.0)
    found = read(tmp_path)
    assert found["iip3_dbm"] == pytest.approx(model.iip3_dbm(8.0, -40.0), abs=0.2)
    assert found["iip3_slope"] == pytest.approx(3.0, abs=0.01)
    assert found["iip3_deembedded_dbm"] == pytest.approx(found["iip3_dbm"], abs=0.05)
    assert found["iip3_chain_dbm"] < found["iip3_dbm"] - 1


@pytest.mark.parametrize("lower, upper", [(-20.0, 0.0), (0.0, -20.0), (-10.0, -20.0), (-20.0, -10.0)])
def test_worse_product_is_taken_in_both_orders(tmp_path, lower, upper):
    model.write(tmp_path, a1=8.0, a3=-40.0, lower=lower, upper=upper)
    found = read(tmp_path)

    # Work the larger product by hand, the cubic's 3/4 a3 plus the added share at the same phase
    worse = max(abs(0.75 * -40.0 + lower), abs(0.75 * -40.0 + upper))
    amplitude = model.emf(-40.0) / 2
    hand = -40.0 + 20 * math.log10(8.0 * amplitude / (worse * amplitude ** 3)) / 2
    assert found["iip3_dbm"] == pytest.approx(hand, abs=0.2)
    assert found["iip3_dbm"] < model.iip3_dbm(8.0, -40.0) - 1


def spur_for(slope):
    """The non-growing product at both third-order frequencies that makes the worse product grow at slope dB/dB from -40 to -35 dBm."""
    low, high = ((model.emf(dbm) / 2) ** 3 for dbm in (-40.0, -35.0))
    cubic = 0.75 * -40.0
    ratio = 10 ** (slope * 5 / 20)
    return cubic * (high - ratio * low) / (ratio - 1)


@pytest.mark.parametrize("slope, passes", [(2.65, False), (2.75, True), (3.25, True), (3.35, False)])
def test_slope_limits(tmp_path, slope, passes):
    model.write(tmp_path, a1=8.0, a3=-40.0, buffer_a3=0.0, spur=spur_for(slope))
    if passes:
        assert read(tmp_path)["iip3_slope"] == pytest.approx(slope, abs=0.01)
    else:
        with pytest.raises(post.InputError, match="grows"):
            post.figures(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"step": 10.01e-12}, "not coherent"),
    ({"start": 100.005e-9}, "not coherent"),
    ({"start": 200e-9}, "only 0 samples from 100"),
    ({"columns": ("v(source)", "v(out)")}, "no vector v\\(port2\\)"),
    ({"levels": (-40.0, -36.0)}, "not 5 dB apart"),
])
def test_bad_runs_fail(tmp_path, change, message):
    model.write(tmp_path, **change)
    with pytest.raises(post.InputError, match=message):
        post.figures(tmp_path)


@pytest.mark.parametrize("shift, passes", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_settling_limit(tmp_path, shift, passes):
    model.write(tmp_path, early=10 ** (shift / 10))
    found = read(tmp_path)
    assert found["iip3_settling_db"] == pytest.approx(abs(shift), abs=0.005)
    assert post.main([str(tmp_path)]) == (0 if passes else 1)


def test_settled_run_reads_no_shift(tmp_path):
    model.write(tmp_path)
    assert read(tmp_path)["iip3_settling_db"] < 0.005


def test_missing_run_fails(tmp_path):
    model.write(tmp_path)
    (tmp_path / "two_tone_high.txt").unlink()
    assert post.main([str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    model.write(tmp_path)
    path = tmp_path / "two_tone_low.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.InputError, match="line 41"):
        post.figures(tmp_path)


def test_header_without_time_fails(tmp_path):
    model.write(tmp_path)
    path = tmp_path / "two_tone_low.txt"
    path.write_text(path.read_text().replace(" time ", " t ", 1))
    with pytest.raises(post.InputError, match="no time column"):
        post.figures(tmp_path)
