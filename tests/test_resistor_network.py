# Resistor networks of the tile's arrays after extraction

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hebrix import network

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"sg13g2": "signoff/sg13_tile.toml", "sky130a": "signoff/sky130_tile.toml"}
LIMITS = {"sg13g2": "signoff/sg13_tile.limits.toml", "sky130a": "signoff/sky130_tile.limits.toml"}
FAULT = ROOT / "tests" / "faults" / "resistor_parallel_layout.patch"


def resistor_cells(kit_name):
    listing = ROOT / "build" / kit_name / "cells.txt"
    assert listing.is_file(), f"no {listing}; run make build first"
    cells = [name for name in listing.read_text().split() if re.fullmatch(rf"{kit_name}_res_.*?(_guarded)?", name)]
    assert cells, f"the {kit_name} tile holds no resistor array"
    return cells


def group_ends(schematic):
    ports = network.read(schematic).ports
    pairs = [(port.upper(), f"B{port[1:]}".upper()) for port in ports if re.fullmatch(r"a\d+", port)]
    assert pairs, f"{schematic} has no group ends"
    return pairs


def run_extract(config, cell, folder):
    command = ["signoff", "extract", str(config), cell, "-j", "1", "--out", str(folder / "log"), "--to", str(folder)]
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def extract(config, cell, folder):
    """Extract one cell with signoff into folder; returns the netlist."""
    done = run_extract(config, cell, folder)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    netlist = folder / f"{cell}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist


def scaled(schematic, folder, scales):
    """A copy of the schematic whose units of group 2 have their bodies lengthened by the given factors in turn."""
    lines = schematic.read_text().splitlines()
    members = [number for number, line in enumerate(lines) if line.startswith("XR") and re.search(r" (A2|B2|N2_\d+) ", f" {line} ")]
    assert len(members) >= len(scales), members
    for number, scale in zip(members, scales):
        length = float(re.search(r" l=([0-9.]+)", lines[number])[1])
        lines[number] = re.sub(r" l=[0-9.]+", f" l={round(length * scale, 4):g}", lines[number])
    copy = folder / schematic.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Every resistor cell of both tiles, extracted once."""
    found = {}
    for kit_name, config in CONFIGS.items():
        folder = tmp_path_factory.mktemp(f"extracted_{kit_name}")
        for cell in resistor_cells(kit_name):
            found[kit_name, cell] = extract(config, cell, folder)
    return found


def test_tile_arrays_match_their_schematics(extracted):
    for (kit_name, cell), netlist in extracted.items():
        schematic = ROOT / "build" / kit_name / "spice" / f"{cell}.spice"
        comparison = network.compare(schematic, netlist, group_ends(schematic), kit_name)
        for pair in comparison.pairs:
            print(f"{cell} {pair.ends[0]}-{pair.ends[1]}: schematic {pair.schematic:.2f} ohm, extracted {pair.extracted:.2f} ohm")
        assert comparison.passed, comparison.failures


@pytest.mark.parametrize("kit_name", CONFIGS)
def test_longer_unit_in_the_schematic_fails(extracted, tmp_path, kit_name):
    cell = resistor_cells(kit_name)[0]
    schematic = ROOT / "build" / kit_name / "spice" / f"{cell}.spice"

    # Lengthen the body of the first unit of group 2 by 10 %
    copy = scaled(schematic, tmp_path, [1.1])

    comparison = network.compare(copy, extracted[kit_name, cell], group_ends(schematic), kit_name)
    print(comparison.failures)
    assert not comparison.passed
    assert any("A2 to B2" in failure for failure in comparison.failures)
    assert any("in the schematic only" in failure for failure in comparison.failures)


@pytest.mark.parametrize("kit_name", CONFIGS)
def test_series_group_wired_in_parallel_fails(extracted, tmp_path, kit_name):
    cell = resistor_cells(kit_name)[0]

    # Plant the fault in a copy of the library and redraw the tile's first array with it
    shutil.copytree(ROOT / "hebrix", tmp_path / "hebrix")
    shutil.copy(ROOT / "tiles" / "tile.toml", tmp_path / "tile.toml")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    script = ("import sys; from pathlib import Path; from hebrix import kits, tile; from hebrix.cli import write_cell\n"
              f"kit = kits.load({kit_name!r})\n"
              f"blocks = [block for block in tile.instances(kit, Path({str(tmp_path / 'tile.toml')!r})) if block.name == {cell!r}]\n"
              f"write_cell(blocks[0], Path({str(tmp_path / 'built')!r}))\n")
    environment = {**os.environ, "PYTHONPATH": str(tmp_path)}
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    planted = tmp_path / "built" / "gds" / f"{cell}.gds"
    assert planted.read_bytes() != (ROOT / "build" / kit_name / "gds" / f"{cell}.gds").read_bytes(), "the patch left the layout as it was"

    # Extract the planted layout against the true schematic
    config = tmp_path / "planted.toml"
    config.write_text(f'include = "{LIMITS[kit_name]}"\nname = "planted_{kit_name}"\n\n[library]\ncells = ["{cell}"]\n'
                      f'layout = "{tmp_path}/built/gds/{{cell}}.gds"\nschematic = "{ROOT}/build/{kit_name}/spice/{{cell}}.spice"\nparasitics = "rc"\n')
    # Expect the extraction to refuse the merged sizes, or the network check to fail on its netlist
    done = run_extract(config, cell, tmp_path / "extracted")
    if done.returncode:
        print(f"signoff extract refused the planted layout: {done.stdout.strip()[-300:]}")
        assert "does not match the schematic" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
        return
    schematic = ROOT / "build" / kit_name / "spice" / f"{cell}.spice"
    comparison = network.compare(schematic, tmp_path / "extracted" / f"{cell}.spice", group_ends(schematic), kit_name)
    for pair in comparison.pairs:
        print(f"planted {cell} {pair.ends[0]}-{pair.ends[1]}: schematic {pair.schematic:.2f} ohm, extracted {pair.extracted:.2f} ohm")
    assert not comparison.passed
    assert any("A2 to B2" in failure for failure in comparison.failures)


@pytest.mark.parametrize("kit_name", CONFIGS)
def test_series_units_of_split_lengths_fail(extracted, tmp_path, kit_name):
    cell = resistor_cells(kit_name)[0]
    schematic = ROOT / "build" / kit_name / "spice" / f"{cell}.spice"

    # Draw group 2 in the schematic as one unit 10 % longer and one 10 % shorter, whose series sum is unchanged
    copy = scaled(schematic, tmp_path, [1.1, 0.9])

    comparison = network.compare(copy, extracted[kit_name, cell], group_ends(schematic), kit_name)
    print(comparison.failures)
    assert not comparison.passed
    assert all("in the schematic only" in failure or "in the extraction only" in failure for failure in comparison.failures)
