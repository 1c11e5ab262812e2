# Parameter sweep

import random
import tomllib

import klayout.db as db
import pytest

from hebrix import kits, sweep
from hebrix.block import new_layout
from hebrix.primitives import capacitor

KIT_NAMES = ("sg13g2", "sky130a")


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_sweep_draws_accepted_sets_only(kit_name):
    kit = kits.load(kit_name)
    blocks, refused = sweep.draw_sets(kit, 2, seed=3)
    print(f"{kit_name}: {len(blocks)} cells, {len(refused)} raised")
    assert refused == []
    assert sorted({primitive for primitive, _, _ in blocks}) == sorted(sweep.SETS)
    for primitive, values, block in blocks:
        assert sweep.accepted(kit, primitive, values), block.name


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_sweep_repeats_with_its_seed(kit_name):
    kit = kits.load(kit_name)
    first = [block.name for _, _, block in sweep.draw_sets(kit, 2, seed=5)[0]]
    second = [block.name for _, _, block in sweep.draw_sets(kit, 2, seed=5)[0]]
    assert first == second


@pytest.mark.parametrize("low, high", [(0.13, 10.0), (0.42, 10.0), (0.3, 0.3)])
def test_lengths_stay_on_grid_inside_the_range(low, high):
    rng = random.Random(7)
    for _ in range(200):
        value = sweep.length(rng, low, high)
        assert low - 1e-9 <= value <= high + 1e-9
        assert abs(value * 1000 / 5 - round(value * 1000 / 5)) < 1e-6


def test_refused_set_is_reported(monkeypatch):
    kit = kits.load("sg13g2")

    def refuse(*arguments):
        raise ValueError("refused on purpose")

    monkeypatch.setattr(sweep.tile, "draw_primitive", refuse)
    blocks, refused = sweep.draw_sets(kit, 1, seed=1)
    assert blocks == [] and len(refused) == len(sweep.SETS)


def test_unaccepted_set_is_skipped():
    kit = kits.load("sky130a")
    assert not sweep.accepted(kit, "mos", {"kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 1})
    assert sweep.accepted(kit, "mos", {"kind": "nmos", "w": 1.0, "l": 0.15, "fingers": 1})


def test_config_lists_every_cell(tmp_path):
    path = tmp_path / "sweep.toml"
    sweep.write_config("sky130a", ["first", "second"], "build/sweep/sky130a", path)
    text = path.read_text()
    assert 'include = "signoff/sky130_tile.limits.toml"' in text and '"first",' in text and '"second",' in text


# Configurations under the total MIM area

def capacitor_blocks(kit_name, arrays):
    kit = kits.load(kit_name)
    return kit, [("capacitor", values, capacitor.capacitor(kit, values, new_layout())) for values in arrays]


def run_sizes(runs):
    return [[entry[1]["l"] for entry in run] for run in runs]


@pytest.mark.parametrize("l, sizes", [(21.58, [[21.58, 21.58]]), (21.585, [[21.585], [21.585]])], ids=["under", "over"])
def test_two_arrays_share_a_configuration_only_under_the_total(l, sizes):
    kit, blocks = capacitor_blocks("sg13g2", [{"w": 50.0, "l": l, "units": [16, 16]}] * 2)
    runs = sweep.configurations(kit, blocks)
    print(f"l = {l}: {[sweep.mim_area(kit, entry[2]) / 1e6 for entry in blocks]} um², runs {run_sizes(runs)}")
    assert run_sizes(runs) == sizes


@pytest.mark.parametrize("order, sizes", [
    ((50.0, 25.0, 25.0), [[50.0], [25.0, 25.0]]),
    ((25.0, 25.0, 50.0), [[25.0, 25.0], [50.0]]),
    ((25.0, 50.0, 25.0), [[25.0], [50.0], [25.0]]),
])
def test_unequal_arrays_split_in_either_order(order, sizes):
    kit, blocks = capacitor_blocks("sg13g2", [{"w": 50.0, "l": l, "units": [6, 6, 6]} for l in order])
    runs = sweep.configurations(kit, blocks)
    totals = [sum(sweep.mim_area(kit, entry[2]) for entry in run) / 1e6 for run in runs]
    print(f"{order}: runs {run_sizes(runs)} of {totals} um²")
    assert [entry for run in runs for entry in run] == blocks
    assert run_sizes(runs) == sizes


def test_cells_without_mim_stay_in_one_configuration():
    kit = kits.load("sg13g2")
    blocks, _ = sweep.draw_sets(kit, 3, seed=2, primitives=["mos", "ring"])
    print(f"{len(blocks)} cells without MIM")
    assert [sweep.mim_area(kit, block) for _, _, block in blocks] == [0] * len(blocks)
    assert sweep.configurations(kit, blocks) == [blocks]


def test_sky130a_keeps_one_configuration():
    kit, blocks = capacitor_blocks("sky130a", [{"w": 30.0, "l": 30.0, "units": [16] * 4}] * 3)
    print(f"{len(blocks)} arrays of {sweep.mim_area(kit, blocks[0][2]) / 1e6:g} um² of capm")
    assert sweep.configurations(kit, blocks) == [blocks]


def test_sweep_writes_configurations_under_the_total(tmp_path):
    code = sweep.main(["--kit", "sg13g2", "--count", "30", "--seed", "5", "--primitives", "capacitor", "--out", str(tmp_path)])
    assert code == 0
    configs = sorted(tmp_path.glob("sweep_sg13g2*.toml"))
    listed = []
    for config in configs:
        text = tomllib.loads(config.read_text())
        total = 0
        for cell in text["library"]["cells"]:
            layout = db.Layout()
            layout.read(text["library"]["layout"].format(cell=cell))
            total += db.Region(layout.cell(cell).begin_shapes_rec(layout.find_layer(36, 0))).merged().area()
        print(f"{config.name}: {len(text['library']['cells'])} cells, {total / 1e6:g} um² of MIM")
        assert text["name"] == config.stem and 0 < total <= 174800 * 10**6
        listed += text["library"]["cells"]
    assert len(configs) > 1 and len(listed) == len(set(listed)) == 30


# Coupling arrays

@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_coupling_sets_reach_the_line_limit(kit_name):
    kit = kits.load(kit_name)
    blocks, refused = sweep.draw_sets(kit, 20, seed=8, primitives=["coupling"])
    assert refused == [] and len(blocks) == 20
    lines = {"at": 0, "under": 0, "small": 0}
    for primitive, values, block in blocks:
        assert primitive == "coupling" and "_d0_" in block.name and sweep.accepted(kit, primitive, values), block.name
        widest = capacitor.widest_line(kit, values)
        line = round(values.get("line", 0) * 1000)
        lines["at"] += line == widest
        lines["under"] += line == widest - 10
        across = capacitor.landing_side(values)
        lines["small"] += values[across] <= 2 * kit.limits[f"capacitor_{across}"].low
    print(f"{kit_name}: {lines['at']} lines at the limit, {lines['under']} one step under, {lines['small']} small units")
    assert lines["at"] >= 2 and lines["under"] >= 2 and lines["small"] >= 6


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_coupling_lines_stay_on_their_step_inside_the_limit(kit_name):
    kit = kits.load(kit_name)
    rng = random.Random(9)
    for _ in range(200):
        values = sweep.coupling_set(rng, kit)
        line = round(values.get("line", 0) * 1000)
        assert line == 0 or capacitor.least_line(kit) <= line <= capacitor.widest_line(kit, values)
        assert line % 10 == 0 and sweep.accepted(kit, "coupling", values), values
