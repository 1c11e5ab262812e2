# Wide-metal spacing rule

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hebrix import kits

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "wide_metal_spacing.py"
BUILT = ROOT / "build" / "sg13g2" / "gds"
KIT = kits.load("sg13g2")
GRID = 5
RULES = [("metal1", "M1.e"), ("metal2", "Mn.e"), ("metal5", "Mn.e"), ("metal1", "M1.f"), ("metal3", "Mn.f"),
         ("topmetal2", "TM2.bR")]


def wide(layer, name):
    return next(rule for rule in KIT.wide[layer] if rule.source.endswith(f" {name}"))


def draw(path, layer, boxes, cell="case"):
    """A GDS at path with boxes in nm on the drawing layer of layer, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = layout.layer(*KIT.layers[layer])
    for box in boxes:
        top.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def pair(left, right, gap, left_length, right_length, across=False):
    """Two lines of widths left and right side by side, both starting at the origin."""
    boxes = [(0, 0, left, left_length), (left + gap, 0, left + gap + right, right_length)]
    if across:
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return boxes


def run(*arguments, python=sys.executable):
    command = [str(python), str(RULE), *map(str, arguments)]
    print("running", " ".join(command))
    environment = None if python == sys.executable else dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=ROOT, env=environment)
    print(result.stdout, result.stderr, sep="")
    return result


def check(tmp_path, layer, boxes, name="case"):
    return run(draw(tmp_path / f"{name}.gds", layer, boxes, name))


def flagged(result, rule, space):
    """Whether result fails and names rule with the measured space in nm."""
    return result.returncode == 1 and any(
        rule.source in line and f"space {space / 1000:.3f} um" in line and " at (" in line for line in result.stdout.splitlines())


def clean(result, cells=1):
    return result.returncode == 0 and f"wide-metal spacing clean: {cells} cells" in result.stdout


ids = [f"{name}-{layer}" for layer, name in RULES]


# Space

@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_space_under_limit_fails(tmp_path, layer, name):
    rule = wide(layer, name)
    width, length, space = rule.nm
    assert flagged(check(tmp_path, layer, pair(width + GRID, width + GRID, space - GRID, length + 2000, length + 2000)),
                   rule, space - GRID)


@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_space_at_limit_passes(tmp_path, layer, name):
    width, length, space = wide(layer, name).nm
    assert clean(check(tmp_path, layer, pair(width + GRID, width + GRID, space, length + 2000, length + 2000)))


# Width

@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_width_past_threshold_fails(tmp_path, layer, name):
    rule = wide(layer, name)
    width, length, space = rule.nm
    assert flagged(check(tmp_path, layer, pair(width + GRID, width, space - GRID, length + 2000, length + 2000)),
                   rule, space - GRID)


@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_width_at_threshold_passes(tmp_path, layer, name):
    width, length, space = wide(layer, name).nm
    assert clean(check(tmp_path, layer, pair(width, width, space - GRID, length + 2000, length + 2000)))


# Parallel run

@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_run_past_threshold_fails(tmp_path, layer, name):
    rule = wide(layer, name)
    width, length, space = rule.nm
    assert flagged(check(tmp_path, layer, pair(width + GRID, width + GRID, space - GRID, length + 2000, length + GRID)),
                   rule, space - GRID)


@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_run_at_threshold_passes(tmp_path, layer, name):
    width, length, space = wide(layer, name).nm
    assert clean(check(tmp_path, layer, pair(width + GRID, width + GRID, space - GRID, length + 2000, length)))


@pytest.mark.parametrize("extra, fails", [(GRID, True), (0, False)], ids=["past", "at"])
@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_run_counts_only_the_wide_part(tmp_path, layer, name, extra, fails):
    rule = wide(layer, name)
    width, length, space = rule.nm
    total = length + 4000

    # Draw a line that is wide only near its foot, with a straight edge towards the neighbour
    line = [(GRID, 0, width + GRID, total), (0, 0, width + GRID, length + extra)]
    neighbour = [(width + GRID + space - GRID, 0, 2 * width + space, total)]
    result = check(tmp_path, layer, line + neighbour)
    assert flagged(result, rule, space - GRID) if fails else clean(result)


# Wide beside narrow

@pytest.mark.parametrize("across", [False, True], ids=["upright", "across"])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide-left", "wide-right"])
@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_wide_beside_narrow_fails(tmp_path, layer, name, wide_first, across):
    rule = wide(layer, name)
    width, length, space = rule.nm
    narrow = KIT.rule(f"{layer}_width") if f"{layer}_width" in KIT.rules else KIT.rule("metal_width")
    widths = (width + GRID, narrow) if wide_first else (narrow, width + GRID)
    assert flagged(check(tmp_path, layer, pair(*widths, space - GRID, length + 2000, length + 2000, across)),
                   rule, space - GRID)


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide-left", "wide-right"])
@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_wide_beside_narrow_at_limit_passes(tmp_path, layer, name, wide_first):
    width, length, space = wide(layer, name).nm
    widths = (width + GRID, width) if wide_first else (width, width + GRID)
    assert clean(check(tmp_path, layer, pair(*widths, space, length + 2000, length + 2000)))


# Both wide

@pytest.mark.parametrize("wider_first", [True, False], ids=["wider-left", "wider-right"])
@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_both_wide_fails(tmp_path, layer, name, wider_first):
    rule = wide(layer, name)
    width, length, space = rule.nm
    widths = (2 * width, width + GRID) if wider_first else (width + GRID, 2 * width)
    assert flagged(check(tmp_path, layer, pair(*widths, space - GRID, length + 2000, length + 2000)), rule, space - GRID)


def test_two_wide_metal2_lines_at_metal2_space_fail(tmp_path):
    result = check(tmp_path, "metal2", pair(670, 670, 210, 5000, 5000))
    assert flagged(result, wide("metal2", "Mn.e"), 210)


def test_two_very_wide_metal2_lines_fail_only_the_very_wide_rule(tmp_path):
    result = check(tmp_path, "metal2", pair(10500, 10500, 300, 12000, 12000))
    assert flagged(result, wide("metal2", "Mn.f"), 300)
    assert wide("metal2", "Mn.e").source not in result.stdout


# Notches

@pytest.mark.parametrize("arms", [("wide", "narrow"), ("narrow", "wide"), ("wide", "wide")], ids="-".join)
@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_notch_beside_wide_arm_fails(tmp_path, layer, name, arms):
    rule = wide(layer, name)
    width, length, space = rule.nm
    left, right = (width + GRID if arm == "wide" else width for arm in arms)
    total = length + 2000 + 2 * width
    gap = space - GRID

    # Draw a U whose foot is wider than the rule
    boxes = [(0, 0, left, total), (left + gap, 0, left + gap + right, total), (0, 0, left + gap + right, 2 * width)]
    assert flagged(check(tmp_path, layer, boxes), rule, gap)


@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_notch_at_limit_passes(tmp_path, layer, name):
    width, length, space = wide(layer, name).nm
    total = length + 2000 + 2 * width
    boxes = [(0, 0, width + GRID, total), (width + GRID + space, 0, 2 * (width + GRID) + space, total),
             (0, 0, 2 * (width + GRID) + space, 2 * width)]
    assert clean(check(tmp_path, layer, boxes))


@pytest.mark.parametrize("layer, name", RULES, ids=ids)
def test_narrow_fingers_of_wide_bus_pass(tmp_path, layer, name):
    width, length, space = wide(layer, name).nm
    bus = (0, 0, 4 * width + 2 * space, 2 * width)
    fingers = [(x, 0, x + width, 2 * width + length + 2000) for x in (0, width + space - GRID, 2 * (width + space - GRID))]
    assert clean(check(tmp_path, layer, [bus, *fingers]))


# Layers and hierarchy

def test_other_layers_are_not_checked(tmp_path):
    width, length, space = wide("metal2", "Mn.e").nm
    boxes = pair(width + GRID, width + GRID, space - GRID, length + 2000, length + 2000)
    path = tmp_path / "pins.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pins")
    for layer in (KIT.pins["metal2"], KIT.layers["via2"]):
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    assert clean(run(path))


def test_lines_in_subcells_are_flattened(tmp_path):
    rule = wide("metal4", "Mn.e")
    width, length, space = rule.nm
    layout = db.Layout()
    layout.dbu = 0.001
    top, line = layout.create_cell("top"), layout.create_cell("line")
    line.shapes(layout.layer(*KIT.layers["metal4"])).insert(db.Box(0, 0, width + GRID, length + 2000))
    for x in (0, width + space):
        top.insert(db.CellInstArray(line.cell_index(), db.Trans(x, 0)))
    layout.write(str(tmp_path / "flat.gds"))
    assert flagged(run(tmp_path / "flat.gds"), rule, space - GRID)


@pytest.fixture
def two_tops(tmp_path):
    """A GDS with a clean top cell and a failing one."""
    width, length, space = wide("metal3", "Mn.e").nm
    layout = db.Layout()
    layout.dbu = 0.001
    index = layout.layer(*KIT.layers["metal3"])
    for name, gap in (("tight", space - GRID), ("spaced", space)):
        cell = layout.create_cell(name)
        for box in pair(width + GRID, width + GRID, gap, length + 2000, length + 2000):
            cell.shapes(index).insert(db.Box(*box))
    layout.write(str(tmp_path / "two.gds"))
    return tmp_path / "two.gds"


def test_named_cell_is_checked(two_tops):
    space = wide("metal3", "Mn.e").nm[2]
    tight = run(two_tops, "--cell", "tight")
    assert flagged(tight, wide("metal3", "Mn.e"), space - GRID)
    assert tight.stdout.count("tight: ") == 1
    assert clean(run(two_tops, "--cell", "spaced"))


def test_two_top_cells_without_a_name_fail(two_tops):
    result = run(two_tops)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr


def test_absent_cell_fails(two_tops):
    result = run(two_tops, "--cell", "absent")
    assert result.returncode == 2
    assert "no cell absent" in result.stderr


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
    width, length, space = wide("metal2", "Mn.e").nm
    path = draw(tmp_path / "cut.gds", "metal2", pair(width + GRID, width + GRID, space, length + 2000, length + 2000))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = run(path)
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr


def test_empty_layout_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "empty layout" in result.stderr


def test_cell_without_shapes_fails(tmp_path):
    result = check(tmp_path, "metal1", [], "bare")
    assert result.returncode == 2
    assert "holds no shapes" in result.stderr


def test_no_files_fails():
    assert run().returncode == 2


def test_bad_file_among_good_ones_fails(tmp_path):
    width, length, space = wide("metal2", "Mn.e").nm
    good = draw(tmp_path / "good.gds", "metal2", pair(width + GRID, width + GRID, space, length + 2000, length + 2000))
    result = run(good, tmp_path / "missing.gds", good)
    assert result.returncode == 2
    assert result.stdout.count("checking ") == 3
    assert "clean" not in result.stdout


def test_clean_files_are_counted(tmp_path):
    width, length, space = wide("metal2", "Mn.e").nm
    paths = [draw(tmp_path / f"good{index}.gds", "metal2", pair(width, width, space, length, length), f"good{index}")
             for index in range(3)]
    assert clean(run(*paths), cells=3)


def test_failing_file_among_clean_ones_fails(tmp_path):
    rule = wide("metal2", "Mn.e")
    width, length, space = rule.nm
    good = draw(tmp_path / "good.gds", "metal2", pair(width, width, space, length, length), "good")
    bad = draw(tmp_path / "bad.gds", "metal2", pair(width + GRID, width, space - GRID, length + 2000, length + 2000), "bad")
    result = run(good, bad)
    assert flagged(result, rule, space - GRID)
    assert "violations in 1 of 2 cells" in result.stdout


# KLayout's own Python

def test_runs_under_python_exe(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set"
    rule = wide("metal2", "Mn.e")
    width, length, space = rule.nm
    bad = draw(tmp_path / "bad.gds", "metal2", pair(width + GRID, width + GRID, space - GRID, length + 2000, length + 2000))
    good = draw(tmp_path / "good.gds", "metal2", pair(width + GRID, width + GRID, space, length + 2000, length + 2000))
    assert flagged(run(bad, python=python), rule, space - GRID)
    assert clean(run(good, python=python))


# Built cells

def test_built_sg13g2_cells_are_clean():
    assert BUILT.is_dir(), f"no built SG13G2 cells in {BUILT}, run make build"
    cells = sorted(BUILT.glob("*.gds"))
    assert cells, f"no GDS in {BUILT}"
    result = run(*cells)
    failing = sorted({line.split(":")[0] for line in result.stdout.splitlines() if " at (" in line})
    assert result.returncode == 0, f"wide-metal spacing fails in {', '.join(failing) or 'no cell named'}"
    assert clean(result, cells=len(cells))
