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


@pytest.mark.parametrize("trans", [db.Trans(), db.Trans(db.Trans.M90, 0, 0)], ids=["upright", "mirrored"])
def test_gate_bar_is_found_on_either_side(trans):
    kit = kits.load("sg13g2")
    block = mos.mos(kit, {"kind": "nmos", "w": 5.0, "l": 0.13, "fingers": 4, "gate": "both"})
    bar = layout.gate_bar(kit, block, trans)
    bus = block.shapes["S"][1].transformed(trans)
    print(f"bar {bar}, bus {bus}")
    assert bar.height() > 5000 and bar.width() == 220
    assert (bar.right < bus.left) == (trans == db.Trans())
    assert (bar.left > bus.right) == (trans != db.Trans())


def placed_pair(kit, lower, upper):
    """Two gate cells of a row, the left one mirrored, raised so that their bars overlap from lower to upper nm."""
    left = mos.mos(kit, {"kind": "nmos", "w": 5.0, "l": 0.13, "fingers": 4, "gate": "both"})
    right = mos.mos(kit, {"kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2, "gate": "both"}, left.layout)
    top = layout.new_block(kit, "pair", left.layout)
    router = layout.Router(top)
    left_bar = layout.gate_bar(kit, left, db.Trans())
    right_bar = layout.gate_bar(kit, right, db.Trans())
    shift = lower - right_bar.bottom + (upper - lower) - left_bar.height()
    placed = [("left", left, db.Trans(db.Trans.M90, left.cell.bbox().right, 0)),
              ("right", right, db.Trans(left.cell.bbox().width() + layout.GAP - right.cell.bbox().left, shift))]
    nets = {"left": {"G": "g"}, "right": {"G": "g"}}
    return top, router, placed, nets


def test_bridge_joins_facing_bars_on_metal2():
    kit = kits.load("sg13g2")
    top, router, placed, nets = placed_pair(kit, 0, 0)
    low, high, strips = layout.bridge(top, router, kit, placed, nets, "left", "right")
    bridges = [shape for shape, net in router.taken["metal2"] if net == "g"]
    assert sorted(strips, key=lambda strip: strip.bottom) == sorted(bridges, key=lambda strip: strip.bottom)
    bars = [layout.gate_bar(kit, cell, trans) for _, cell, trans in placed]
    print(f"{len(bridges)} bridges from {low} to {high} nm across bars {bars}")
    assert len(bridges) >= 3
    assert all(bridge.left == bars[0].left and bridge.right == bars[1].right for bridge in bridges)
    assert all(bridge.height() == layout.UM for bridge in bridges)


def wide_router(kit, *lines):
    """A router holding Metal4 lines of net a, each given as (left, width) in um, 20 um tall from y = 0."""
    top = layout.new_block(kit, "wide", mos.mos(kit, {"kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 1}).layout)
    router = layout.Router(top)
    for left, width in lines:
        router.claim("metal4", db.Box(int(left * layout.UM), 0, int((left + width) * layout.UM), 20 * layout.UM), "a")
    return router


@pytest.mark.parametrize("lines, wire_left, run, blocked", [
    ([(0, 6)], 6.5, 20, False),
    ([(0, 6), (6, 6)], 12.5, 20, True),
    ([(0, 6), (6, 6)], 12.7, 20, False),
    ([(0, 6), (6, 6)], 12.5, 9, False),
    ([(6, 6), (0, 6)], 12.5, 20, True),
])
def test_router_keeps_wide_space_beside_merged_lines(lines, wire_left, run, blocked):
    kit = kits.load("sg13g2")
    router = wide_router(kit, *lines)
    wire = db.Box(int(wire_left * layout.UM), 0, int((wire_left + 4) * layout.UM), int(run * layout.UM))
    found = router.blocked("metal4", wire, "b", layout.PAD_SPACE)
    print(f"net a as {lines}, a 4 um wire of net b at {wire_left} um over {run} um: blocked {found}")
    assert found == blocked


def test_bridge_refuses_bars_that_share_no_height():
    kit = kits.load("sg13g2")
    top, router, placed, nets = placed_pair(kit, 0, 0)
    role, cell, trans = placed[1]
    placed[1] = (role, cell, db.Trans(trans.disp.x, 40 * layout.UM))
    with pytest.raises(layout.LayoutError, match="share no micron"):
        layout.bridge(top, router, kit, placed, nets, "left", "right")


def label(top, built, name):
    return next(shape.text for index in built.layer_indexes() if built.get_info(index).datatype == 25
                for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == name)


@pytest.mark.parametrize("port, role", [("VSS", "m2"), ("IN", "m1"), ("VDD", "r2")])
def test_port_is_labelled_beside_its_anchor(port, role):
    built, top = top_cell(GDS / "lna.gds", "lna")
    extent = next(instance.bbox() for instance in top.each_inst() if built.cell(instance.cell_index).name == f"lna_{role}")
    x = label(top, built, port).x
    print(f"{port} labelled at x {x / 1000:g} um, {role} from {extent.left / 1000:g} to {extent.right / 1000:g} um")
    assert extent.left <= x <= extent.right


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


def test_startup_patch_leaves_the_kick_out_of_the_layout(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git"), symlinks=True)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "no_startup.patch")], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run(["make", "lna"], copy)
    names = {}
    for name, folder in (("nominal", GDS), ("patched", copy / "build" / "lna" / "gds")):
        built, top = top_cell(folder / "lna.gds", "lna")
        names[name] = {built.cell(instance.cell_index).name for instance in top.each_inst()}
    print(f"left out by the patch: {sorted(names['nominal'] - names['patched'])}")
    assert names["nominal"] - names["patched"] == {"lna_start_kick"}

