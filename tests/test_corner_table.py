# LNA corner table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "lna"))

import corner_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lna_values.csv"


def test_table_keeps_each_schematic_value_at_its_corner(tmp_path):
    out = tmp_path / "table.rst"
    assert corner_table.main(["--values", str(CASE), "--run", "a test run", "--out", str(out)]) == 0
    text = out.read_text()
    print(text)
    assert "a test run" in text
    rows, _ = corner_table.read(CASE)
    assert rows["gain"]["typical"] == 15.0 and rows["gain"]["fast_hot"] == 15.75
    assert rows["nf"]["slow_hot"] == 3.25
    assert "12.5" not in text and "gain_mismatch" not in text
    assert text.index("     - 15.75") > text.index("     - 15\n")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row,where", "name,where"), "does not start with the header"),
    (lambda text: text.replace("gain,fast_hot,15.75", "gain,fast_hot,high"), "'high' is not a number"),
    (lambda text: text.replace("gain,fast_hot,15.75", "gain,fast_hot,nan"), "gain at fast_hot is nan"),
    (lambda text: text.replace("nf,slow_hot,3.25,dB,schematic\n", ""), "nf has no schematic value at slow_hot"),
    (lambda text: text + "nf,typical,3.0,dB,schematic\n", "nf at typical is given twice"),
    (lambda text: text.replace("gain,typical,15.0,dB,schematic", "gain,typical,15.0,dB"), "4 fields where the header has 5"),
    (lambda text: text.split("\n", 1)[0] + "\n", "holds no schematic value"),
])
def test_garbled_values_fail(tmp_path, change, message):
    path = write(tmp_path, change(CASE.read_text()))
    with pytest.raises(corner_table.TableError, match=message):
        corner_table.read(path)


def test_missing_values_fail(tmp_path):
    assert corner_table.main(["--values", str(tmp_path / "none.csv"), "--run", "x", "--out", str(tmp_path / "t.rst")]) == 1
    assert not (tmp_path / "t.rst").exists()
