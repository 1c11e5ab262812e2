# Test tile contents

import itertools
import tomllib
from pathlib import Path

import pytest

from hebrix import tile
from hebrix.block import new_layout
from hebrix import kits
from hebrix.kits.sg13g2 import KIT
from hebrix.primitives import capacitor, mos, ring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIGS = {"sg13g2": ROOT / "signoff" / "sg13_tile.toml", "sky130a": ROOT / "signoff" / "sky130_tile.toml"}
SETS = tile.parameter_sets(KIT)
TOP, CELLS = tile.tile("sg13g2")
MOS = {"kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 1}
RING = {"kind": "substrate", "width": 0.5, "inner_width": 4.0, "inner_height": 5.0}


# Tile list

@pytest.mark.parametrize("kit_name", CONFIGS)
@pytest.mark.parametrize("kind, fingers, length, width", list(itertools.product(("nmos", "pmos"), (1, 4, 10), ("min", 0.5), (1.0, 5.0))))
def test_tile_gives_mos(kit_name, kind, fingers, length, width):
    kit = kits.load(kit_name)
    length = kit.limits["mos_l"].low if length == "min" else length
    given = {(values["kind"], values["fingers"], round(values["l"], 6), round(values["w"], 6))
             for primitive, values in tile.parameter_sets(kit) if primitive == "mos"}
    assert (kind, fingers, round(length, 6), round(width, 6)) in given


def test_cell_names_unique():
    names = [block.name for block in (TOP, *CELLS)]
    assert sorted(name for name in set(names) if names.count(name) > 1) == []


def test_layout_cell_names_unique():
    names = [cell.name for cell in TOP.layout.each_cell()]
    assert sorted(name for name in set(names) if names.count(name) > 1 or "$" in name) == []


@pytest.mark.parametrize("kit_name", CONFIGS)
def test_signoff_lists_tile_cells(kit_name):
    top, cells = tile.tile(kit_name)
    listed = tomllib.loads(CONFIGS[kit_name].read_text())["library"]["cells"]
    assert sorted(listed) == sorted(block.name for block in (top, *cells))


@pytest.mark.parametrize("kit_name", CONFIGS)
@pytest.mark.parametrize("case", ["tile_missing_kit.toml", "tile_missing_kit_field.toml", "tile_missing_kit_device.toml"])
def test_missing_kit_value_raises(kit_name, case):
    with pytest.raises(ValueError, match=kit_name):
        tile.parameter_sets(kits.load(kit_name), CASES / case)


def test_sg13g2_length_on_sky130_names_it():
    kit = kits.load("sky130a")
    with pytest.raises(ValueError, match=r"\bl = 0\.13 is outside 0\.15 "):
        tile.instances(kit, CASES / "tile_sg13g2_length_on_sky130.toml")


# Cell names

@pytest.mark.parametrize("primitive, base, change", [
    pytest.param(mos.mos, MOS, {"bus_width": 2.0}, id="mos-bus_width"),
    pytest.param(mos.mos, MOS, {"tie_width": 1.0}, id="mos-tie_width"),
    pytest.param(ring.ring, RING, {"net": "GND"}, id="ring-net"),
])
def test_other_parameter_set_gets_other_name(primitive, base, change):
    assert primitive(KIT, base).name != primitive(KIT, {**base, **change}).name


@pytest.mark.parametrize("ring_first", [False, True], ids=["plain-first", "ring-first"])
def test_shared_device_keeps_bus_width(ring_first):
    layout = new_layout()
    device = {"w": 1.0, "l": 0.13, "fingers": 1, "bus_width": 2.0}
    draws = {
        "plain": lambda: mos.mos(KIT, MOS, layout),
        "ringed": lambda: tile.ring_test(KIT, {**RING, "inner_height": 8.0, "device": device}, layout),
    }
    # Draw in both orders, since the device cache keeps whichever came first
    order = ["ringed", "plain"] if ring_first else ["plain", "ringed"]
    blocks = {name: draws[name]() for name in order}
    heights = {name: block.shapes["S"][1].height() for name, block in blocks.items()}
    assert heights == {"plain": 1000, "ringed": 2000}


# Guard ring around a block without its own tie

# By hand: the tap's gap is NW.f with pSD.c1, 0.27 um, on SG13G2 and difftap.11 with psd.5b, 0.255 um, on SKY130A.
# Metal1 tracks wider than 3 um take m1.3b's 0.28 um on SKY130A, while SG13G2's M1.e space stays under its tap gap.
GUARD_GAPS = [("sg13g2", 0.0, 270), ("sg13g2", 3.81, 270), ("sky130a", 0.0, 255), ("sky130a", 3.27, 280)]


@pytest.mark.parametrize("kit_name, line, gap", GUARD_GAPS)
def test_guard_ring_keeps_the_wide_metal1_space(kit_name, line, gap):
    kit = kits.load(kit_name)
    values = {"w": 6.665, "l": 5.0, "units": [2], "dummies": "none", "side": "right", "tie": "none", "line": line}
    block = capacitor.capacitor(kit, values, new_layout())
    print(f"{block.name}: guard ring {tile.guard_gap(kit, block)} nm from the block")
    assert tile.guard_gap(kit, block) == gap
    guarded = tile.guarded(kit, block, block.layout)
    assert guarded.cell.bbox().left == block.cell.bbox().left - gap - 500 - kit.rule("pplus_enclose_ptap")
