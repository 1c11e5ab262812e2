# Substrate ring presence rule

import argparse
import sys

import klayout.db as db

from hebrix import kits
from wide_metal_spacing import InputError, read

KIT = "sg13g2"
DEVICE_LAYERS = ("diff", "poly", "nwell", "polyres", "salblock", "extblock", "mim")


def layer(layout, cell, kit, name):
    index = layout.find_layer(*kit.layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(shape, dbu):
    return f"({shape.left * dbu:.3f}, {shape.bottom * dbu:.3f}) to ({shape.right * dbu:.3f}, {shape.top * dbu:.3f}) um"


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def overlaps(first, second):
    inside = first & second
    return not inside.empty() and inside.width() > 0 and inside.height() > 0


def ring_width(ring):
    """The short side of the largest piece of the ring, which for a drawn ring is a full-length bar."""
    pieces = [piece.bbox() for polygon in ring.each() for piece in polygon.decompose_trapezoids()]
    largest = max(pieces, key=lambda piece: piece.area())
    return min(largest.width(), largest.height())


def gaps(ring, tap):
    """The boxes of the frame around the ring's extent that the tap leaves open from its outer to its inner edge."""
    outer = ring.bbox()
    width = ring_width(ring)
    inner = outer.enlarged(-width, -width)
    frame = db.Region(outer) - db.Region(inner)
    found = []
    for piece in (frame - tap).merged().each():
        extent = piece.bbox()
        on_edge = (extent.left == outer.left or extent.right == outer.right
                   or extent.bottom == outer.bottom or extent.top == outer.top)
        if on_edge and overlaps(extent, inner.enlarged(1, 1)):
            found.append(extent)
    return found


def check(layout, cell, kit):
    """One line for the block: the closed ring, or each place where the core is not enclosed."""
    dbu = layout.dbu
    shapes = {name: layer(layout, cell, kit, name) for name in (*DEVICE_LAYERS, "pplus", "contact", "metal1")}

    # Form the p+ tap, dropping any part under a gate
    tap = ((shapes["diff"] & shapes["pplus"]) - shapes["nwell"] - shapes["poly"]).merged()
    devices = db.Region()
    for name in DEVICE_LAYERS:
        devices += shapes[name]
    devices.merge()
    if tap.is_empty():
        return False, [f"{cell.name}: no substrate ring, the block has no p+ tap (Activ in pSD outside NWell)"]
    if (devices - tap).is_empty():
        return False, [f"{cell.name}: no core, the block holds only p+ tap"]

    # Accept the first tap polygon with a hole that holds everything else
    for polygon in sorted(tap.each(), key=lambda shape: shape.bbox().area(), reverse=True):
        ring = db.Region(polygon)
        core = devices - ring
        if any((core - hole).is_empty() for hole in holes(polygon)):
            if (ring & shapes["contact"] & shapes["metal1"]).is_empty():
                return False, [f"{cell.name}: substrate ring at {um(polygon.bbox(), dbu)} has no contacts under Metal1"]
            return True, [f"{cell.name}: substrate ring closed around the core, ring at {um(polygon.bbox(), dbu)}"]

    # Locate the gaps of the outermost tap
    all_holes = db.Region()
    for polygon in tap.each():
        for hole in holes(polygon):
            all_holes += hole
    ring = tap.not_inside(all_holes.merged())
    extent = ring.bbox()
    core = devices - ring
    lines = [f"{cell.name}: substrate ring open, gap at {um(gap, dbu)}" for gap in gaps(ring, tap)]
    lines += [f"{cell.name}: core reaches outside the substrate ring at {um(piece.bbox(), dbu)}"
              for piece in (core - db.Region(extent)).merged().each()]
    if lines:
        return False, lines

    # Name the part of the core that no single hole holds
    spaces = [hole for polygon in ring.each() for hole in holes(polygon)]
    if not spaces:
        return False, [f"{cell.name}: substrate ring open, the p+ tap at {um(extent, dbu)} has no hole"]
    best = max(spaces, key=lambda hole: (core & hole).area())
    return False, [f"{cell.name}: core not inside the substrate ring at {um(piece.bbox(), dbu)}"
                   for piece in (core - best).merged().each()]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check that a closed SG13G2 substrate ring encloses each block's core.")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--cell", help="cell to check, flattened; the file's single top cell by default")
    options = parser.parse_args(arguments)
    kit = kits.load(KIT)

    checked, failed, errors = 0, 0, 0
    for path in options.gds:
        print(f"checking {path}", flush=True)
        try:
            layout, cell = read(path, options.cell)
            closed, lines = check(layout, cell, kit)
        except InputError as error:
            print(f"{path}: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        except Exception as error:
            print(f"{path}: check failed ({type(error).__name__}: {error})", file=sys.stderr, flush=True)
            errors += 1
            continue
        checked += 1
        if not closed:
            failed += 1
        print("\n".join(lines), flush=True)

    # Report the verdict
    if errors:
        print(f"ring presence: {errors} of {len(options.gds)} files not checked", file=sys.stderr)
        return 2
    if failed:
        print(f"ring presence: substrate ring missing or open in {failed} of {checked} blocks")
        return 1
    print(f"ring presence clean: {checked} blocks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
