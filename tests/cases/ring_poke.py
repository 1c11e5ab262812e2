# Core shape through a closed substrate ring

import sys

import ring_core
from hebrix.draw import box

canvas = ring_core.block(f"poke_{sys.argv[2]}")
if sys.argv[2] == "poly":
    gate = ring_core.NMOS_GATE
    ring_core.core(canvas, gate=box(gate.left, -1000, gate.right, gate.top))
else:
    diff = ring_core.NMOS_DIFF
    ring_core.core(canvas, diff=box(-1000, diff.bottom, diff.right, diff.top))
ring_core.draw_ring(canvas)
ring_core.write(canvas)
