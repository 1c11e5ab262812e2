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


def logs(tmp_path, printed):
    """A values file and one bench's logs at every corner, each printing the text that printed gives for its corner."""
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(CASE.read_text())
    for index, corner in enumerate(corner_table.CORNERS):
        folder = spec / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(printed(index))
    return spec


def test_figures_that_no_row_holds_come_from_the_logs(tmp_path):
    spec = logs(tmp_path, lambda index: f"nf_db = 3.0\nnf_chain_db = {3.25 + index / 4}\n")
    out = tmp_path / "table.rst"
    assert corner_table.main(["--values", str(spec / "values.csv"), "--run", "x", "--out", str(out), "--figure", "noise.nf_chain_db:dB"]) == 0
    text = out.read_text()
    assert "noise.nf_chain_db" in text and "     - 3.25\n" in text and "     - 4.75\n" in text


@pytest.mark.parametrize("printed, message", [
    (lambda index: "nf_db = 3.0\n", "printed nf_chain_db 0 times"),
    (lambda index: "nf_chain_db = 3.0\nnf_chain_db = 3.1\n", "printed nf_chain_db 2 times"),
    (lambda index: "nf_chain_db = nan\n", "nf_chain_db = 'nan'"),
    (lambda index: "nf_chain_db = 3.0 dB\n", "nf_chain_db = '3.0 dB'"),
])
def test_figures_missing_twice_or_garbled_fail(tmp_path, printed, message):
    spec = logs(tmp_path, printed)
    with pytest.raises(corner_table.TableError, match=message):
        corner_table.figure(spec, "noise.nf_chain_db", "typical")


def test_figure_needs_a_bench(tmp_path):
    with pytest.raises(corner_table.TableError, match="is not BENCH.FIGURE"):
        corner_table.figure(tmp_path, "nf_chain_db", "typical")


def test_extracted_values_make_their_own_table(tmp_path):
    path = tmp_path / "values.csv"
    lines = CASE.read_text().splitlines()
    kept = [line.replace(",schematic", ",layout") for line in lines[1:] if not line.endswith(",extracted")]
    path.write_text("\n".join([lines[0], *kept]) + "\n")
    out = tmp_path / "table.rst"
    assert corner_table.main(["--values", str(path), "--run", "x", "--out", str(out), "--netlist", "layout", "--title", "LNA after extraction"]) == 0
    text = out.read_text()
    assert text.startswith("LNA after extraction\n====================\n") and "     - 15.75" in text
    assert corner_table.main(["--values", str(path), "--run", "x", "--out", str(tmp_path / "none.rst")]) == 1
