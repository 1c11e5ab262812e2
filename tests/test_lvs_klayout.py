# KLayout LVS runner

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hebrix import cli, kits, lvs, spicefile

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_nmos_w1_l0p13_f1"
FAULT = Path(__file__).resolve().parent / "faults" / "lvs_klayout_wrong_width.patch"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The sg13g2 folder of `make build`, or of a fresh build when there is none."""
    folder = ROOT / "build" / "sg13g2"
    if not (folder / "cells.txt").is_file():
        out = tmp_path_factory.mktemp("build")
        print(f"building sg13g2 into {out}")
        subprocess.run([sys.executable, "-m", "hebrix", "build", "--kit", "sg13g2", "--out", str(out)], cwd=ROOT, check=True)
        folder = out / "sg13g2"
    return folder


@pytest.fixture
def copy(built, tmp_path):
    """A cells folder like the build's, holding only CELL."""
    folder = tmp_path / "sg13g2"
    for part in ("gds", "spice"):
        (folder / part).mkdir(parents=True)
        shutil.copy(built / part / f"{CELL}.{part}", folder / part)
    (folder / "cells.txt").write_text(f"{CELL}\n")
    return folder


def run(folder, **options):
    print(f"lvs on {CELL} in {folder}")
    result = lvs.run_cell(kits.load("sg13g2"), CELL, folder / "gds" / f"{CELL}.gds", folder / "spice" / f"{CELL}.spice",
                          folder / "run", **options)
    print(f"{CELL}: {result.reason} ({result.seconds:.1f} s)")
    return result


def test_real_cell_matches(copy):
    assert run(copy).reason == lvs.MATCH


def test_wrong_width_fails(copy):
    print(f"applying {FAULT.name}")
    subprocess.run(["git", "apply", str(FAULT)], cwd=copy / "spice", check=True)
    assert "w=2u" in (copy / "spice" / f"{CELL}.spice").read_text()
    result = run(copy)
    assert result.reason.startswith("mismatch: ")
    assert "W=1" in result.reason and "W=2" in result.reason


def test_missing_gds_fails(copy, capsys):
    (copy / "gds" / f"{CELL}.gds").unlink()
    code = cli.main(["lvs", "--kit", "sg13g2", "--out", str(copy.parent)])
    shown = capsys.readouterr().out
    print(shown)
    assert code == 1
    assert f"lvs-klayout {CELL}: no GDS at" in shown
    assert "lvs-klayout: 0 passed, 1 failed" in shown


def test_garbled_netlist_fails(copy):
    netlist = copy / "spice" / f"{CELL}.spice"
    text = netlist.read_text()
    netlist.write_text(text[: len(text) // 2])
    result = run(copy)
    assert not result.passed
    assert result.reason.startswith("netlist ")
    assert re.search(rf"{CELL}\.spice:\d+: ", result.reason)


def test_missing_cell_list_fails(copy, capsys):
    (copy / "cells.txt").unlink()
    assert cli.main(["lvs", "--kit", "sg13g2", "--out", str(copy.parent)]) == 1
    assert "no cell list at" in capsys.readouterr().err


def test_time_out_fails(copy):
    result = run(copy, timeout=1)
    assert result.reason == "no verdict within the 1 s time-out"


def test_unfinished_log_fails(copy):
    assert run(copy).passed
    folder = copy / "run"
    log = folder / f"{CELL}.log"
    lines = log.read_text().splitlines(keepends=True)
    log.write_text("".join(line for line in lines if lvs.FINISHED not in line))
    assert lvs.verdict(folder, CELL, CELL) == f"{CELL}.log stops before the end of the run"
    (folder / f"{CELL}.lvsdb").unlink()
    log.write_text("".join(lines))
    assert lvs.verdict(folder, CELL, CELL) == f"the deck wrote no {CELL}.lvsdb"


# Cards for the deck

CALLED_FIRST = [".subckt top A B S", "XU1 A B S unit", ".ends top", ".subckt unit P Q S", "XR1 P Q S rppd w=1u l=5u b=0", ".ends unit"]


def converted(lines, cell):
    """The cards that the deck reads for a netlist of the given lines."""
    cards = lvs.cdl(kits.load("sg13g2"), spicefile.parse("\n".join(lines), f"{cell}.spice"), cell).splitlines()
    print("\n".join(cards))
    return cards


def test_kit_devices_become_elements():
    cards = converted([
        ".subckt cell A B T S",
        "XM1 A T S S sg13_lv_nmos w=1u l=0.13u ng=1",
        "XR1 A B S rppd w=1u l=5u b=0",
        "XR2 S S S rppd w=1u l=5u b=0",
        "XC1 T B cap_cmim w=5u l=5u",
        "XC2 S S cap_cmim w=5u l=5u",
        ".ends cell",
    ], "cell")
    assert "MM1 A T S S sg13_lv_nmos w=1u l=0.13u ng=1" in cards
    assert "RR1 A B S rppd w=1u l=5u b=0" in cards
    assert not any(card.startswith("RR2") for card in cards)
    assert "CC1 T B cap_cmim w=5u l=5u" in cards and "CC2 S S cap_cmim w=5u l=5u" in cards


def test_cell_called_before_its_definition_is_written_after_it():
    cards = converted(CALLED_FIRST, "top")
    assert cards[1:] == [".subckt unit P Q S", "RR1 P Q S rppd w=1u l=5u b=0", ".ends unit", ".subckt top A B S", "XU1 A B S unit", ".ends top"]


@pytest.mark.parametrize("old, new, message", [
    ("XU1 A B S unit", "XU1 A B S other", "top.spice:2: XU1 calls other, which is neither"),
    ("XU1 A B S unit", "RU1 A B 1k", "top.spice:2: unexpected card 'RU1'"),
    (".subckt top A B S", "XU0 A B S unit\n.subckt top A B S", "top.spice:1: unexpected card 'XU0' outside every .subckt"),
    ("top A B S\nXU1 A B S unit\n.ends top", "core A B S\nXU1 A B S unit\n.ends core", "top.spice: no .subckt top"),
])
def test_netlist_the_deck_cannot_take_fails(old, new, message):
    text = "\n".join(CALLED_FIRST)
    assert old in text
    with pytest.raises(ValueError) as error:
        converted(text.replace(old, new).splitlines(), "top")
    print(error.value)
    assert str(error.value).startswith(message)


def test_missing_block_fails(copy, capsys):
    code = cli.main(["lvs", "--kit", "sg13g2", "--out", str(copy.parent), "--block", "lna/lna"])
    shown = capsys.readouterr().out
    print(shown)
    assert code == 1
    assert "lvs-klayout lna: no GDS at" in shown
    assert "lvs-klayout: 1 passed, 1 failed" in shown


@pytest.mark.parametrize("block, message", [("lna", "not given as FOLDER/CELL"), ("lna/", "not given as FOLDER/CELL"),
                                            (f"sg13g2/{CELL}", f"the cell {CELL} is given twice")])
def test_wrong_block_fails(copy, capsys, block, message):
    assert cli.main(["lvs", "--kit", "sg13g2", "--out", str(copy.parent), "--block", block]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error


# LNA blocks

@pytest.mark.parametrize("cell", ["lna", "lna_buffer"])
def test_lna_block_matches_and_a_wrong_width_fails(tmp_path, cell):
    folder = ROOT / "build" / "lna"
    assert (folder / "gds" / f"{cell}.gds").is_file(), "build/lna is not built; run make lna"
    kit = kits.load("sg13g2")
    result = lvs.run_cell(kit, cell, folder / "gds" / f"{cell}.gds", folder / "spice" / f"{cell}.spice", tmp_path / "run")
    print(f"{cell}: {result.reason} ({result.seconds:.1f} s)")
    assert result.passed

    # Widen the first MOS of the block's netlist by 10 um
    text = (folder / "spice" / f"{cell}.spice").read_text()
    width = re.search(r" sg13_lv_nmos w=(\d+)u ", text)
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(text.replace(width[0], width[0].replace(f"w={width[1]}u", f"w={int(width[1]) + 10}u"), 1))
    result = lvs.run_cell(kit, cell, folder / "gds" / f"{cell}.gds", netlist, tmp_path / "fault")
    print(f"{cell} with one MOS widened: {result.reason[:200]} ({result.seconds:.1f} s)")
    assert result.reason.startswith("mismatch: ")
    assert f"W={int(width[1]) + 10}" in result.reason
