# LNA benches on circuits of known response

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hebrix import spice
from kitspice import CASES, ROOT, run

sys.path.insert(0, str(ROOT / "benches" / "lna"))

import cancel_off  # noqa: E402

BENCHES = ROOT / "build" / "lna" / "benches"


FIGURES = {"noise": ["nf_db", "nf_band_db"], "sparam": ["idd_ma", "av_min_db", "buffer_gain_min_db"]}


def bench(folder, name, cells, temp=27):
    """Run a netlisted LNA bench with stand-in cells at a temperature, the way signoff heads a deck; returns its figures."""
    body = (BENCHES / f"{name}.spice").read_text().split("\n", 1)
    lines = [body[0], f".temp {temp}", ".param vdd=1.2", (CASES / cells).read_text(), body[1]]
    (folder / "run.sp").write_text("\n".join(lines))
    print(f"running the {name} bench on {cells} at {temp} C")
    return spice.run("run.sp", folder, FIGURES[name]).figures


# Noise figure

@pytest.mark.parametrize("temp, expected", [(27, 6.13), (125, 7.09)])
def test_noise_reads_matched_pad(tmp_path, temp, expected):
    figures = bench(tmp_path, "noise", "lna_pad.spice", temp)
    print(f"pad at {temp} C: nf_db {figures['nf_db']:.4f}, nf_band_db {figures['nf_band_db']:.4f}")

    # Work the pad's noise factor by hand, its loss of 4 at the deck temperature against the source at 290 K
    hand = 10 * math.log10(1 + 3 * (temp + 273.15) / 290)
    assert figures["nf_db"] == pytest.approx(hand, abs=0.01)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)
    assert figures["nf_band_db"] >= figures["nf_db"]


def test_noise_holds_the_source_at_290_kelvin(tmp_path):
    cold, hot = (bench(tmp_path, "noise", "lna_pad.spice", temp)["nf_db"] for temp in (-40, 125))
    assert hot - cold == pytest.approx(10 * math.log10((1 + 3 * 398.15 / 290) / (1 + 3 * 233.15 / 290)), abs=0.01)


# Voltage gain at the LNA pins

def test_gain_reads_divider(tmp_path):
    figures = bench(tmp_path, "sparam", "lna_divider.spice")
    assert figures["av_min_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["buffer_gain_min_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


@pytest.mark.parametrize("cells, hertz, high_pass", [("lna_low_pass.spice", 2.4e9, False), ("lna_high_pass.spice", 0.3e9, True)])
def test_gain_takes_least_at_either_band_edge(tmp_path, cells, hertz, high_pass):
    figures = bench(tmp_path, "sparam", cells)

    # Work the RC section's magnitude at the band edge where it is least
    x = 2 * math.pi * hertz * 1e3 * 100e-15
    hand = 20 * math.log10((x if high_pass else 1.0) / math.sqrt(1 + x * x))
    print(f"{cells}: av_min_db {figures['av_min_db']:.4f}, by hand {hand:.4f}")
    assert figures["av_min_db"] == pytest.approx(hand, abs=0.01)


def test_supply_current_of_a_stand_in_is_zero(tmp_path):
    assert bench(tmp_path, "sparam", "lna_divider.spice")["idd_ma"] == pytest.approx(0.0, abs=1e-9)


# Faults

def patched(tmp_path, name):
    """A copy of the project with a fault patch applied and the LNA rebuilt; returns the rebuilt netlist of lna."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git"), symlinks=True)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    patch = ROOT / "tests" / "faults" / name
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run(["make", "lna"], copy)
    return (copy / "build" / "lna" / "spice" / "lna.spice").read_text()


def fingers(netlist, cell):
    """The finger count of the one MOS under a role cell of the netlist."""
    inner = re.search(rf"^\.subckt {cell} .*\n(X1 .* (\S+))$", netlist, re.M)
    assert inner, f"no {cell} in the netlist"
    card = re.search(rf"^\.subckt {inner[2]} .*\n.* ng=(\d+)$", netlist, re.M)
    assert card, f"no {inner[2]} in the netlist"
    return int(card[1])


def test_startup_patch_removes_the_start_up_device(tmp_path):
    built = patched(tmp_path, "no_startup.patch")
    assert re.search(r"^XSK ", (ROOT / "build" / "lna" / "spice" / "lna.spice").read_text(), re.M)
    assert not re.search(r"^XSK ", built, re.M)
    assert "lna_start_pull" in built


def test_halved_width_patch_halves_m2_and_mp(tmp_path):
    nominal = (ROOT / "build" / "lna" / "spice" / "lna.spice").read_text()
    built = patched(tmp_path, "halved_cs_width.patch")
    for role in ("m2", "mp"):
        print(f"{role.upper()} has {fingers(nominal, f'lna_{role}')} fingers, {fingers(built, f'lna_{role}')} after the patch")
        assert 2 * fingers(built, f"lna_{role}") == fingers(nominal, f"lna_{role}")
        assert fingers(built, f"lna_{role}_replica") == fingers(nominal, f"lna_{role}_replica")
    for role in ("m1", "m3", "m4"):
        assert fingers(built, f"lna_{role}") == fingers(nominal, f"lna_{role}")


# Schematics

def test_committed_schematics_are_the_generated_ones(tmp_path):
    run([str(ROOT / ".venv" / "bin" / "python"), "lna/schematics.py", "--out", str(tmp_path)])
    for block in ("lna", "lna_buffer"):
        assert (tmp_path / f"{block}.sch").read_text() == (ROOT / "lna" / f"{block}.sch").read_text(), f"lna/{block}.sch is not what lna/schematics.py writes"


def test_schematic_refuses_a_pin_it_does_not_join(tmp_path):
    symbols = tmp_path / "symbols"
    shutil.copytree(ROOT / "build" / "lna" / "symbols", symbols)
    path = symbols / "lna_m1.sym"
    path.write_text(path.read_text().replace("name=B dir=inout", "name=W dir=inout"))
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "lna/schematics.py", "--symbols", str(symbols), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "XM1 joins pins" in done.stderr
    assert not (tmp_path / "lna.sch").exists()


def test_schematic_fails_without_symbols(tmp_path):
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "lna/schematics.py", "--symbols", str(tmp_path / "none"), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "lna_m1.sym" in done.stderr


# Cancellation defeated

NETLIST = """* two cells
.subckt inner A B
R1 A B 1k
.ends inner
.subckt lna IN OUT VDD VSS
XM3 sum g3 VSS VSS inner_mos
R1 g3
+ VSS 10k
.ends lna
"""


def test_defeat_adds_the_capacitor_inside_the_cell():
    text = cancel_off.defeat(NETLIST, "lna", "g3", "1n")
    lines = text.splitlines()
    assert lines.index("CDEFEAT g3 VSS 1n") == lines.index(".ends lna") - 1
    assert text.count("CDEFEAT") == 1


@pytest.mark.parametrize("netlist, cell, net, message", [
    (NETLIST, "lna", "g9", "no card of lna reaches the net g9"),
    (NETLIST, "lna_buffer", "g3", "no .subckt lna_buffer"),
    (NETLIST + NETLIST.split("\n", 1)[1], "lna", "g3", ".subckt inner is defined twice"),
    (NETLIST.replace("VDD VSS\n", "VDD GND\n"), "lna", "g3", "no port VSS"),
    (NETLIST.replace(".ends lna\n", ""), "lna", "g3", "has no .ends"),
])
def test_defeat_refuses_what_it_cannot_place(netlist, cell, net, message):
    with pytest.raises(cancel_off.Failure, match=message):
        cancel_off.defeat(netlist, cell, net, "1n")


def test_cancel_off_needs_signoff_environment(monkeypatch):
    for name in cancel_off.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(cancel_off.Failure, match="is not set"):
        cancel_off.main([])
