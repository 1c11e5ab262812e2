# Parameter sweep

import random

import pytest

from hebrix import kits, sweep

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
