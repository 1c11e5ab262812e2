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
from hebrix.kits.sg13g2 import KIT

ROOT = Path(__file__).resolve().parent.parent
TOP, CELLS = tile.tile("sg13g2")
BLOCKS = [TOP, *CELLS]
OWN = {block.name for block in BLOCKS}
SETS = list(zip(tile.parameter_sets(KIT), (block.name for block in CELLS)))
LABEL_METALS = {spec: metal for metal, spec in KIT.labels.items()}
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
    index = block.layout.find_layer(*KIT.layers[metal])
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
    if block is TOP:
        assert len(lines) == len(CELLS)
    assert [line for line in lines if re.search(r"\bm\s*=", line)] == []


# Layout labels

@by_name(BLOCKS)
def test_each_port_has_one_label(block):
    texts = [text for spec, text, _ in own_texts(block) if spec in LABEL_METALS]
    assert {port: texts.count(port) for port in block.ports} == {port: 1 for port in block.ports}


@by_name(BLOCKS)
def test_labels_sit_on_their_metal(block):
    for spec, text, position in own_texts(block):
        if spec not in LABEL_METALS:
            continue
        metal = LABEL_METALS[spec]
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert (flat_metal(block, metal) & probe).area() == probe.area(), f"{text} at {position} is off {metal}"


@by_name(BLOCKS)
def test_no_label_but_ports(block):
    assert sorted({text for _, text, _ in own_texts(block)} - set(block.ports)) == []


# Determinism

def draw(primitive, values):
    layout = new_layout()
    return tile.guarded(KIT, tile.draw_primitive(KIT, primitive, values, layout), layout)


@pytest.mark.parametrize("primitive, values", [pytest.param(*given, id=name) for given, name in SETS])
def test_parameter_set_writes_same_cell_twice(primitive, values, tmp_path):
    first, second = draw(primitive, values), draw(primitive, values)
    assert first.name == second.name
    assert netlist.write(first) == netlist.write(second)
    assert symbol.write(first) == symbol.write(second)
    assert same_geometry(gds_copy(first, tmp_path / "first.gds"), gds_copy(second, tmp_path / "second.gds"))


def test_tile_writes_same_twice(tmp_path):
    again, _ = tile.tile("sg13g2")
    assert netlist.write(again) == netlist.write(TOP)
    assert same_geometry(gds_copy(TOP, tmp_path / "first.gds"), gds_copy(again, tmp_path / "second.gds"))


def test_build_same_under_other_hash_seed(tmp_path):
    folders = []
    for seed in ("1", "2"):
        folder = tmp_path / f"seed{seed}"
        environment = {**os.environ, "PYTHONHASHSEED": seed, "PYTHONPATH": str(ROOT)}
        subprocess.run([sys.executable, "-m", "hebrix", "build", "--kit", "sg13g2", "--out", str(folder)],
                       cwd=ROOT, env=environment, check=True, capture_output=True, text=True)
        folders.append(folder / "sg13g2")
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
