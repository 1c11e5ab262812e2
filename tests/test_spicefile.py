# SPICE netlist reader

import subprocess
import sys
from pathlib import Path

import pytest

from hebrix import spicefile

ROOT = Path(__file__).resolve().parent.parent
NESTED = ROOT / "tests" / "cases" / "spicefile_nested.spice"
DEVICES = ("sg13_lv_nmos", "rppd")


def written(folder, text):
    path = folder / "case.spice"
    path.write_text(text)
    return path


def refused(path, message, line):
    """The reading or flattening of path fails with a message that names the file and the line."""
    with pytest.raises(spicefile.SpiceFileError) as error:
        spicefile.read(path).flatten("spicefile_top", DEVICES)
    print(error.value)
    assert str(error.value).startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert message in str(error.value)


def changed(folder, old, new):
    text = NESTED.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {NESTED.name} once"
    return written(folder, text.replace(old, new))


# Cards

def test_continuation_lines_are_joined():
    netlist = spicefile.read(NESTED)
    cards = {card.name: card for card in netlist.cards}
    print("\n".join(f"{card.line}-{card.last}: {card.text}" for card in netlist.cards))
    assert (cards["XB"].line, cards["XB"].last, cards["XB"].nodes) == (4, 5, ("mid", "OUT", "VSS"))
    assert (cards["XM"].line, cards["XM"].last) == (16, 18)
    assert cards["XM"].parameters == {"w": "1u", "l": "0.13u", "ng": "1"}
    assert cards["XM"].model == "sg13_lv_nmos"


def test_every_card_keeps_its_line():
    netlist = spicefile.read(NESTED)
    lines = NESTED.read_text().splitlines()
    for card in netlist.cards:
        assert lines[card.line - 1].split()[0] == card.name
    assert [card.name for card in netlist.cards][-1] == ".end"


def test_subcircuit_called_before_it_is_defined():
    netlist = spicefile.read(NESTED)
    assert list(netlist.subcircuits) == ["spicefile_top", "spicefile_stage", "spicefile_unit"]
    ordered = [subcircuit.name for subcircuit in netlist.ordered(DEVICES)]
    print(f"file order {list(netlist.subcircuits)}, called first {ordered}")
    assert ordered == ["spicefile_unit", "spicefile_stage", "spicefile_top"]


def test_nested_flattening():
    found = spicefile.read(NESTED).flatten("spicefile_top", DEVICES)
    flat = {".".join(element.path): element.nodes for element in found}
    for name, nodes in flat.items():
        print(f"{name}: {' '.join(nodes)}")
    assert flat == {
        "XA.XU.XM": ("mid", "IN", "XA.inner", "VSS"),
        "XA.XU.CGATE": ("IN", "0"),
        "XA.XR": ("IN", "XA.inner", "VSS"),
        "XB.XU.XM": ("OUT", "mid", "XB.inner", "VSS"),
        "XB.XU.CGATE": ("mid", "0"),
        "XB.XR": ("mid", "XB.inner", "VSS"),
        "RLOAD": ("OUT", "VSS"),
    }


def test_flattening_takes_the_nodes_given():
    found = spicefile.read(NESTED).flatten("spicefile_stage", DEVICES, ("a", "y", "gnd"))
    assert [element.nodes for element in found] == [("y", "a", "inner", "gnd"), ("a", "0"), ("a", "inner", "gnd")]


# Refusals

def test_unknown_subcircuit_fails(tmp_path):
    refused(changed(tmp_path, "XR A inner VSS rppd", "XR A inner VSS rhigh"), "XR calls rhigh, which is neither", 11)


def test_missing_cell_fails():
    with pytest.raises(spicefile.SpiceFileError, match="no .subckt spicefile_other") as error:
        spicefile.read(NESTED).flatten("spicefile_other", DEVICES)
    assert str(error.value).startswith(f"{NESTED}: ")


@pytest.mark.parametrize("old, new, message, line", [
    ("+ l=0.13u ng=1", "+ l=0.13u ng=1 l=1u", "given twice", 16),
    ("+ l=0.13u ng=1", "+ l= ng=1 0.13u", "follows the parameters", 16),
    ("XB mid\n", "XB\n", "gives 2 nodes for the 3 ports", 4),
    ("XB mid\n", "XB mid mid\n", "gives 4 nodes for the 3 ports", 4),
    ("CGATE G 0 1f", "CGATE G", "has 1 nodes where it needs 2", 19),
    ("CGATE G 0 1f", "KGATE G 0 1f", "no element whose nodes the reader knows", 19),
    ("XU Y A inner VSS spicefile_unit", "XU spicefile_unit", "names no nodes or no subcircuit", 10),
    ("XR A inner VSS rppd", "XR A inner VSS spicefile_top", "calls itself", 11),
    ("* spicefile_nested, a", "+ spicefile_nested, a", "a continuation before any card", 1),
    (".ends spicefile_stage", ".ends spicefile_unit", ".ends spicefile_unit closes .subckt spicefile_stage", 12),
    (".ends spicefile_stage", "", ".subckt spicefile_unit opens inside .subckt spicefile_stage", 15),
    (".ends spicefile_unit\n", "", ".subckt spicefile_unit has no .ends", 15),
    (".subckt spicefile_unit D G S B", ".subckt spicefile_stage D G S B", "defined twice, first at line 9", 15),
    (".subckt spicefile_unit D G S B", ".subckt", "a .subckt with no name", 15),
    (".subckt spicefile_top IN OUT VSS", ".ends", ".ends with no open .subckt", 2),
    (".end\n", ".end\nRLATE OUT VSS 1k\n", "RLATE follows the .end of line 21", 22),
])
def test_garbled_card_fails(tmp_path, old, new, message, line):
    refused(changed(tmp_path, old, new), message, line)


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "none.spice", "no such netlist", None)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_bytes(b"\xff\xfe\x00garbled")
    refused(path, "can't be read", None)


# System Python

def test_reader_imports_without_the_venv_packages():
    # Run as signoff runs benches/headroom.py, which must find neither klayout nor numpy through the reader
    code = "import sys; import hebrix.spicefile; print(sorted(name for name in ('klayout', 'numpy') if name in sys.modules))"
    done = subprocess.run(["python3", "-c", code], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and done.stdout.strip() == "[]"
