# Substrate ring presence rule

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hebrix import kits

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "ring_presence.py"
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "sg13g2" / "gds"
KIT = kits.load("sg13g2")
GRID = 5
BUILT_CELLS = ["sg13g2_nmos_w5_l0p13_f10", "sg13g2_res_w1_l5_u1x2_s_cc_d1", "sg13g2_cap_w15_l15_u1x4",
               "sg13g2_pair_nmos_w2_l0p5_f8_cc_d1", "sg13g2_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1",
               "sg13g2_ring_substrate_4x5_w1", "sg13g2_pmos_w1_l0p5_f4_guarded"]


def call(command, environment=None):
    print("running", " ".join(map(str, command)), flush=True)
    result = subprocess.run(list(map(str, command)), capture_output=True, text=True, timeout=600, cwd=ROOT, env=environment)
    print(result.stdout, result.stderr, sep="", flush=True)
    return result


def make(tmp_path, case, *arguments):
    """The GDS that the case script tests/cases/ring_<case>.py writes."""
    path = tmp_path / f"{case}{''.join(f'_{argument}' for argument in arguments)}.gds"
    result = call([sys.executable, CASES / f"ring_{case}.py", path, *arguments])
    assert result.returncode == 0, f"ring_{case}.py failed"
    return path


def run(*arguments, python=sys.executable):
    return call([python, RULE, *arguments], outside(python))


def outside(python):
    """The environment for a Python without Hebrix installed, which finds it in this checkout."""
    if python == sys.executable:
        return None
    return dict(os.environ, PYTHONPATH=str(ROOT))


def um(left, bottom, right, top):
    return f"({left / 1000:.3f}, {bottom / 1000:.3f}) to ({right / 1000:.3f}, {top / 1000:.3f}) um"


def closed(result, blocks=1):
    return (result.returncode == 0 and f"ring presence clean: {blocks} blocks" in result.stdout
            and result.stdout.count("substrate ring closed around the core") == blocks)


def failed(result, block, text):
    """Whether result fails and names block with text on one line."""
    return result.returncode == 1 and any(line.startswith(f"{block}: ") and text in line for line in result.stdout.splitlines())


# Closed and open rings

def test_closed_ring_passes(tmp_path):
    result = run(make(tmp_path, "closed"))
    assert closed(result)
    assert f"ring at {um(-500, -500, 6500, 4500)}" in result.stdout


def test_gap_of_one_grid_step_fails(tmp_path):
    result = run(make(tmp_path, "gap", GRID))
    assert failed(result, "gap", f"substrate ring open, gap at {um(3000, -500, 3000 + GRID, 0)}")
    assert "closed" not in result.stdout


def test_wide_gap_fails(tmp_path):
    assert failed(run(make(tmp_path, "gap", 1000)), "gap", f"gap at {um(3000, -500, 4000, 0)}")


@pytest.mark.parametrize("side, gap", [("left", (-500, 0, 0, 4000)), ("right", (6000, 0, 6500, 4000)),
                                       ("bottom", (0, 0, 6000, 500)), ("top", (0, 3500, 6000, 4000))])
def test_missing_side_fails(tmp_path, side, gap):
    assert failed(run(make(tmp_path, "side", side)), f"without_{side}", f"substrate ring open, gap at {um(*gap)}")


def test_well_ring_fails(tmp_path):
    assert failed(run(make(tmp_path, "well")), "well", "no substrate ring, the block has no p+ tap")


def test_block_without_ring_fails(tmp_path):
    assert failed(run(make(tmp_path, "none")), "bare", "no substrate ring, the block has no p+ tap")


def test_ring_without_core_fails(tmp_path):
    assert failed(run(make(tmp_path, "alone")), "alone", "no core")


def test_ring_without_contacts_fails(tmp_path):
    assert failed(run(make(tmp_path, "uncontacted")), "uncontacted", "has no contacts under Metal1")


# Core through the ring

def test_gate_through_ring_fails(tmp_path):
    result = run(make(tmp_path, "poke", "poly"))
    assert failed(result, "poke_poly", f"substrate ring open, gap at {um(1650, -500, 1780, 0)}")
    assert failed(result, "poke_poly", f"core reaches outside the substrate ring at {um(1650, -1000, 1780, -500)}")


def test_diffusion_through_ring_fails(tmp_path):
    result = run(make(tmp_path, "poke", "diff"))
    assert failed(result, "poke_diff", f"core reaches outside the substrate ring at {um(-1000, 800, -530, 2000)}")
    assert "gap at" not in result.stdout


# Nested rings

def test_open_inner_ring_in_closed_outer_ring_passes(tmp_path):
    result = run(make(tmp_path, "nested", "inner"))
    assert closed(result)
    assert f"ring at {um(-2500, -2500, 8500, 6500)}" in result.stdout


def test_open_outer_ring_around_closed_inner_ring_fails(tmp_path):
    result = run(make(tmp_path, "nested", "outer"))
    assert failed(result, "nested_open_outer", f"substrate ring open, gap at {um(3000, -2500, 3000 + GRID, -2000)}")


# Several files

def test_blocks_are_counted(tmp_path):
    paths = [make(tmp_path, "closed"), make(tmp_path, "nested", "inner")]
    assert closed(run(*paths), blocks=2)


def test_open_block_among_closed_ones_fails(tmp_path):
    good, bad = make(tmp_path, "closed"), make(tmp_path, "gap", GRID)
    result = run(good, bad, good)
    assert failed(result, "gap", "gap at")
    assert "substrate ring missing or open in 1 of 3 blocks" in result.stdout


# Bad input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert "clean" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nthis is no stream\n")
    result = run(path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


def test_truncated_file_fails(tmp_path):
    path = make(tmp_path, "closed")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = run(path)
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run(make(tmp_path, "closed"), "--cell", "absent")
    assert result.returncode == 2
    assert "no cell absent" in result.stderr


def test_named_cell_passes(tmp_path):
    assert closed(run(make(tmp_path, "closed"), "--cell", "closed"))


def test_no_files_fails():
    assert run().returncode == 2


def test_bad_file_among_good_ones_fails(tmp_path):
    good = make(tmp_path, "closed")
    result = run(good, tmp_path / "missing.gds", good)
    assert result.returncode == 2
    assert result.stdout.count("checking ") == 3
    assert "clean" not in result.stdout


# KLayout's own Python

def test_runs_under_python_exe(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set"
    assert closed(run(make(tmp_path, "closed"), python=python))
    assert failed(run(make(tmp_path, "gap", GRID), python=python), "gap", f"gap at {um(3000, -500, 3000 + GRID, 0)}")


# Built cells

@pytest.mark.parametrize("name", BUILT_CELLS)
def test_built_cell_passes(name):
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"no {path}, run make build"
    assert closed(run(path))


def test_built_cell_with_slotted_ring_fails(tmp_path):
    name = BUILT_CELLS[0]
    path = BUILT / f"{name}.gds"
    assert path.is_file(), f"no {path}, run make build"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.flatten(True)

    # Cut a slot of one grid step through the middle of the ring's bottom bar
    diff = layout.layer(*KIT.layers["diff"])
    tap = db.Region(cell.shapes(diff)) & db.Region(cell.shapes(layout.layer(*KIT.layers["pplus"])))
    extent = tap.bbox()
    middle = extent.center().x - extent.center().x % GRID
    slot = db.Box(middle, extent.bottom, middle + GRID, extent.bottom + 10000)
    kept = db.Region(cell.shapes(diff)) - db.Region(slot)
    cell.shapes(diff).clear()
    cell.shapes(diff).insert(kept)
    layout.write(str(tmp_path / "slotted.gds"))

    result = run(tmp_path / "slotted.gds")
    assert failed(result, name, f"substrate ring open, gap at ({middle / 1000:.3f}, {extent.bottom / 1000:.3f}) to "
                                f"({(middle + GRID) / 1000:.3f}, ")
