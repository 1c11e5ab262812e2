# Ports of netlists, symbols and layouts

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hebrix import netlist, symbol, tile
from hebrix.block import new_layout
from hebrix import kits

ROOT = Path(__file__).resolve().parent.parent
KIT_NAMES = ("sg13g2", "sky130a")
TILES = {name: tile.tile(name) for name in KIT_NAMES}
TOPS = [top for top, _ in TILES.values()]
BLOCKS = [block for top, cells in TILES.values() for block in (top, *cells)]
OWN = {block.name for block in BLOCKS}
SETS = [(name, given, block.name) for name, (_, cells) in TILES.items()
        for given, block in zip(tile.parameter_sets(kits.load(name)), cells)]


def label_metals(block):
    return {spec: metal for metal, spec in block.kit.labels.items()}
PIN = re.compile(r"B 5 \S+ \S+ \S+ \S+ \{name=(\S+)[ }]")


def subckt_ports(text, name):
    lines = [line for line in text.splitlines() if line.split()[:2] == [".subckt", name]]
    assert len(lines) == 1, f"{name} has {len(lines)} .subckt lines"
    return lines[0].split()[2:]


def own_texts(block):
    """(layer spec, text, position) of every text in the block's own top cell, on any layer."""
    layout = block.layout
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in block.cell.shapes(index).each(db.Shapes.STexts):
            found.append(((info.layer, info.datatype), shape.text_string, shape.text_pos))
    return found


def flat_metal(block, metal):
    index = block.layout.find_layer(*block.kit.layers[metal])
    return db.Region() if index is None else db.Region(block.cell.begin_shapes_rec(index)).merged()


def gds_copy(block, path):
    options = db.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    block.layout.write(str(path), options)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def same_geometry(first, second):
    return db.LayoutDiff().compare(first, second, db.LayoutDiff.Verbose)


def by_name(blocks):
    return pytest.mark.parametrize("block", blocks, ids=[block.name for block in blocks])


# Netlist and symbol

@by_name(BLOCKS)
def test_netlist_ports_follow_block(block):
    assert subckt_ports(netlist.write(block), block.name) == block.ports


@by_name(BLOCKS)
def test_symbol_pins_follow_block(block):
    pins = [PIN.match(line).group(1) for line in symbol.write(block).splitlines() if line.startswith("B 5 ")]
    assert pins == block.ports


@by_name(BLOCKS)
def test_subcircuit_instances_carry_no_multiplier(block):
    lines = [line for line in netlist.write(block).splitlines()
             if line.startswith("X") and OWN & set(line.split()[1:])]
    if block in TOPS:
        assert len(lines) == len(TILES[block.kit.name][1])
    assert [line for line in lines if re.search(r"\bm\s*=", line)] == []


# Layout labels

@by_name(BLOCKS)
def test_each_port_has_one_label(block):
    texts = [text for spec, text, _ in own_texts(block) if spec in label_metals(block)]
    assert {port: texts.count(port) for port in block.ports} == {port: 1 for port in block.ports}


@by_name(BLOCKS)
def test_labels_sit_on_their_metal(block):
    for spec, text, position in own_texts(block):
        if spec not in label_metals(block):
            continue
        metal = label_metals(block)[spec]
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert (flat_metal(block, metal) & probe).area() == probe.area(), f"{text} at {position} is off {metal}"


@by_name(BLOCKS)
def test_no_label_but_ports(block):
    assert sorted({text for _, text, _ in own_texts(block)} - set(block.ports)) == []


# Determinism

def draw(kit_name, primitive, values):
    kit, layout = kits.load(kit_name), new_layout()
    return tile.guarded(kit, tile.draw_primitive(kit, primitive, values, layout), layout)


@pytest.mark.parametrize("kit_name, primitive, values", [pytest.param(kit_name, *given, id=name) for kit_name, given, name in SETS])
def test_parameter_set_writes_same_cell_twice(kit_name, primitive, values, tmp_path):
    first, second = draw(kit_name, primitive, values), draw(kit_name, primitive, values)
    assert first.name == second.name
    assert netlist.write(first) == netlist.write(second)
    assert symbol.write(first) == symbol.write(second)
    assert same_geometry(gds_copy(first, tmp_path / "first.gds"), gds_copy(second, tmp_path / "second.gds"))


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_tile_writes_same_twice(kit_name, tmp_path):
    top, _ = TILES[kit_name]
    again, _ = tile.tile(kit_name)
    assert netlist.write(again) == netlist.write(top)
    assert same_geometry(gds_copy(top, tmp_path / "first.gds"), gds_copy(again, tmp_path / "second.gds"))


# Both kits from one parameter set

def fingers(card):
    return int(re.search(r"\b(?:ng|nf)=(\d+)", card)[1])


@pytest.mark.parametrize("index", range(len(TILES["sg13g2"][1])), ids=[block.name for block in TILES["sg13g2"][1]])
def test_kits_agree_on_ports_and_devices(index):
    first, second = (TILES[name][1][index] for name in KIT_NAMES)

    # Leave out the sizes that the tile gives each kit, the lengths and the resistor widths
    per_kit = {"l", "w"} if "_res_" in first.name else {"l"}
    assert {key: value for key, value in first.values.items() if key not in per_kit} == {key: value for key, value in second.values.items() if key not in per_kit}
    assert first.ports == second.ports
    terminals = 3 if "_res_" in first.name else 2 if "_cap_" in first.name else 4
    assert [card.split()[1:1 + terminals] for card in first.devices] == [card.split()[1:1 + terminals] for card in second.devices]
    assert [fingers(card) for card in first.devices if card.startswith("XM")] == [fingers(card) for card in second.devices if card.startswith("XM")]


def test_kits_give_tiles_of_equal_size():
    assert [len(cells) for _, cells in TILES.values()] == [len(TILES["sg13g2"][1])] * len(TILES)


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_build_same_under_other_hash_seed(kit_name, tmp_path):
    folders = []
    for seed in ("1", "2"):
        folder = tmp_path / f"seed{seed}"
        environment = {**os.environ, "PYTHONHASHSEED": seed, "PYTHONPATH": str(ROOT)}
        subprocess.run([sys.executable, "-m", "hebrix", "build", "--kit", kit_name, "--out", str(folder)],
                       cwd=ROOT, env=environment, check=True, capture_output=True, text=True)
        folders.append(folder / kit_name)
    first, second = folders
    assert (first / "cells.txt").read_text() == (second / "cells.txt").read_text()
    for name in (first / "cells.txt").read_text().split():
        for part in (f"spice/{name}.spice", f"symbols/{name}.sym"):
            assert (first / part).read_text() == (second / part).read_text(), part
        layouts = []
        for folder in folders:
            layout = db.Layout()
            layout.read(str(folder / "gds" / f"{name}.gds"))
            layouts.append(layout)
        assert same_geometry(*layouts), name
