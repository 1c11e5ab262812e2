# Wide-metal spacing rule

import argparse
import sys
from pathlib import Path

import klayout.db as db

from hebrix import kits

KIT = "sg13g2"
GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class InputError(Exception):
    pass


def read(path, name):
    """The layout of a GDS file and the cell to check in it."""
    path = Path(path)
    if not path.is_file():
        raise InputError("no such file")
    with path.open("rb") as stream:
        start = stream.read(4)
    if not (start.startswith(GDS_HEADER) or start.startswith(GZIP_MAGIC)):
        raise InputError("not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"unreadable GDS ({str(error).strip()})") from None

    # Pick the cell
    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise InputError("empty layout, no cells")
    if name is None:
        if len(tops) > 1:
            raise InputError(f"{len(tops)} top cells ({', '.join(sorted(tops))}), name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"no cell {name}")

    # Refuse a cell without shapes
    if all(cell.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise InputError(f"cell {name} holds no shapes")
    return layout, cell


def to_dbu(value, dbu, what):
    count = round(value / dbu)
    if abs(count * dbu - value) > 1e-9:
        raise InputError(f"{what} {value:g} um is off the {dbu:g} um database grid")
    return count


def wide_run(edge, other, boundary):
    """The longest run of edge along the wide part's boundary, projected onto other."""
    length = other.length()
    dx, dy = other.dx() / length, other.dy() / length
    longest = 0.0
    for piece in (db.Edges([edge]) & boundary).each():
        first = (piece.p1.x - other.p1.x) * dx + (piece.p1.y - other.p1.y) * dy
        second = (piece.p2.x - other.p1.x) * dx + (piece.p2.y - other.p1.y) * dy
        low, high = max(min(first, second), 0.0), min(max(first, second), length)
        longest = max(longest, high - low)
    return longest


def check_layer(metal, rule, dbu):
    """The edge pairs of metal that break one wide-metal rule, with their wide runs in dbu."""
    width, run, space = (to_dbu(value, dbu, what) for value, what in
                         ((rule.width, "width"), (rule.run, "run"), (rule.space, "space")))
    if width % 2:
        raise InputError(f"width {rule.width:g} um of {rule.source} is not an even count of the database unit")

    # Keep the parts wider than the rule's width
    wide = metal.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return []
    boundary = wide.edges()

    # Find facing edges closer than the space over more than the run
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)

    # Keep pairs where one side runs along a wide part for more than the run
    # The run is measured along the wide part alone, since a line that widens for a short stretch needs
    # the wide space only beside that stretch.
    found = []
    for pair in pairs.each():
        longest = max(wide_run(pair.first, pair.second, boundary), wide_run(pair.second, pair.first, boundary))
        if longest > run:
            found.append((pair, longest))
    return found


def check(layout, cell, kit):
    dbu = layout.dbu
    lines = []
    for name, rules in kit.wide.items():
        layer, datatype = kit.layers[name]
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        metal.merge()
        for rule in rules:
            for pair, run in check_layer(metal, rule, dbu):
                centre = pair.bbox().center()
                lines.append(f"{cell.name}: {rule.source} on {name}: space {pair.distance() * dbu:.3f} um "
                             f"under {rule.space:.3f} um over a {run * dbu:.3f} um run beside a wide line "
                             f"at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check SG13G2 wide-metal spacing in GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--cell", help="cell to check, flattened; the file's single top cell by default")
    options = parser.parse_args(arguments)
    kit = kits.load(KIT)

    checked, failed, errors = 0, 0, 0
    for path in options.gds:
        print(f"checking {path}", flush=True)
        try:
            layout, cell = read(path, options.cell)
            lines = check(layout, cell, kit)
        except InputError as error:
            print(f"{path}: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        except Exception as error:
            print(f"{path}: check failed ({type(error).__name__}: {error})", file=sys.stderr, flush=True)
            errors += 1
            continue
        checked += 1
        if lines:
            failed += 1
            print("\n".join(lines), flush=True)

    # Report the verdict
    if errors:
        print(f"wide-metal spacing: {errors} of {len(options.gds)} files not checked", file=sys.stderr)
        return 2
    if failed:
        print(f"wide-metal spacing: violations in {failed} of {checked} cells")
        return 1
    print(f"wide-metal spacing clean: {checked} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
