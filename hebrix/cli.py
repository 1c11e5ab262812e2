# Command line

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import lvs, netlist, symbol, tile


def write_cell(block, folder):
    """Write the GDS, the netlist and the symbol of one cell and its children."""
    for part in ("gds", "spice", "symbols"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    block.layout.write(str(folder / "gds" / f"{block.name}.gds"), options)
    (folder / "spice" / f"{block.name}.spice").write_text(netlist.write(block))
    (folder / "symbols" / f"{block.name}.sym").write_text(symbol.write(block))


def build(kit_name, out):
    folder = Path(out) / kit_name
    top, cells = tile.tile(kit_name)
    for block in [*cells, top]:
        write_cell(block, folder)
        print(f"built {block.name}")
    (folder / "cells.txt").write_text("".join(f"{block.name}\n" for block in [top, *cells]))
    return [top, *cells]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hebrix")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write every GDS, netlist and symbol of a kit's tile")
    make.add_argument("--kit", default="sg13g2")
    make.add_argument("--out", default="build")
    check = commands.add_parser("lvs", help="compare every cell of a build with the kit's KLayout LVS deck")
    check.add_argument("--kit", default="sg13g2")
    check.add_argument("--out", default="build")
    check.add_argument("--block", action="append", default=[], metavar="FOLDER/CELL",
                       help="also compare CELL from OUT/FOLDER/gds and OUT/FOLDER/spice; may be given again")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "lvs":
            return lvs.run_all(arguments.kit, arguments.out, arguments.block)
        build(arguments.kit, arguments.out)
    except ValueError as error:
        print(f"hebrix: {error}", file=sys.stderr)
        return 1
    return 0
