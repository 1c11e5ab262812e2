# LNA layout

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kitspice import ROOT, run

sys.path.insert(0, str(ROOT / "lna"))

import layout  # noqa: E402
from hebrix import kits  # noqa: E402
from hebrix.primitives import mos  # noqa: E402

GDS = ROOT / "build" / "lna" / "gds"
PORTS = {"lna": {"IN", "OUT", "VDD", "VSS"}, "lna_buffer": {"IN", "OUT", "VDDB", "VSS"}}


def top_cell(path, name):
    built = db.Layout()
    built.read(str(path))
    return built, built.cell(name)


@pytest.mark.parametrize("block", ["lna", "lna_buffer"])
def test_ports_are_labelled_on_metal_in_the_top_cell(block):
    built, top = top_cell(GDS / f"{block}.gds", block)
    labels = {shape.text.string for index in built.layer_indexes() if built.get_info(index).datatype == 25
              for shape in top.shapes(index).each() if shape.is_text()}
    print(f"{block} labels {sorted(labels)}")
    assert labels == PORTS[block]


@pytest.mark.parametrize("block", ["lna", "lna_buffer"])
def test_every_cell_of_the_block_is_placed_once(block):
    built, top = top_cell(GDS / f"{block}.gds", block)
    placed = sorted(built.cell(instance.cell_index).name for instance in top.each_inst())
    wanted = sorted(f"{block}_{role}" for _, role, _ in layout.PLANS[block]["table"]["cells"])
    assert placed == wanted


def test_gate_without_side_bar_is_refused():
    kit = kits.load("sg13g2")
    block = mos.mos(kit, {"kind": "nmos", "w": 5.0, "l": 0.13, "fingers": 4})
    with pytest.raises(layout.LayoutError, match="gate = \"both\""):
        layout.gate_pad(kit, block, db.Trans())


def test_port_on_an_unrouted_metal_is_refused():
    kit = kits.load("sg13g2")
    block = mos.mos(kit, {"kind": "nmos", "w": 5.0, "l": 0.13, "fingers": 4, "gate": "both"})
    block.shapes["D"] = ("topmetal1", block.shapes["D"][1])
    with pytest.raises(layout.LayoutError, match="topmetal1"):
        layout.access(block, "D", db.Trans(), "d")


def test_guard_ring_patch_leaves_the_block_without_its_ring(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git"), symlinks=True)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    patch = ROOT / "tests" / "faults" / "deleted_guard_ring.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run(["make", "lna"], copy)

    # Count the tap drawn in the block's own top cell, which is the ring around the core
    kit = kits.load("sg13g2")
    counts = {}
    for name, folder in (("nominal", GDS), ("patched", copy / "build" / "lna" / "gds")):
        built, top = top_cell(folder / "lna.gds", "lna")
        index = built.find_layer(*kit.layer("tap"))
        counts[name] = 0 if index is None else top.shapes(index).size()
    print(f"tap shapes in the top cell: {counts}")
    assert counts["nominal"] > 0 and counts["patched"] == 0

    # Run the rule on the rebuilt block
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "rules/ring_presence.py", "build/lna/gds/lna.gds"], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "substrate ring missing or open" in done.stdout + done.stderr
