# Ring test blocks

import sys

import klayout.db as db

from hebrix import kits
from hebrix.draw import Canvas, box
from hebrix.primitives import ring

KIT = kits.load("sg13g2")
INNER = box(0, 0, 6000, 4000)
WIDTH = 500
NMOS_DIFF = box(1000, 800, 2500, 2000)
NMOS_GATE = box(1650, 500, 1780, 2300)
PMOS_WELL = box(3200, 300, 5500, 3700)
PMOS_DIFF = box(3700, 1000, 5000, 2500)
PMOS_GATE = box(4300, 700, 4430, 2800)


def block(name="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(KIT, layout, name)


def core(canvas, gate=NMOS_GATE, diff=NMOS_DIFF):
    """An NMOS-like Activ and GatPoly, and a PMOS-like Activ in pSD in an NWell."""
    canvas.rect("diff", diff)
    canvas.rect("poly", gate)
    canvas.rect("nwell", PMOS_WELL)
    canvas.rect("diff", PMOS_DIFF)
    canvas.rect("pplus", PMOS_DIFF.enlarged(180, 180))
    canvas.rect("poly", PMOS_GATE)


def draw_ring(canvas, kind="substrate", inner=INNER, width=WIDTH):
    ring.draw(canvas, kind, inner, width)


def cut(canvas, layer, shape):
    """Remove shape from layer in the canvas's cell."""
    shapes = canvas.cell.shapes(canvas.index(KIT.layers[layer]))
    kept = db.Region(shapes) - db.Region(shape)
    shapes.clear()
    shapes.insert(kept)


def write(canvas):
    path = sys.argv[1]
    canvas.layout.write(path)
    print(f"wrote {canvas.cell.name} to {path}")
