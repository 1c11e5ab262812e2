# Substrate ring with a slot in its bottom bar

import sys

import ring_core
from hebrix.draw import box

width = int(sys.argv[2])
canvas = ring_core.block("gap")
ring_core.core(canvas)
ring_core.draw_ring(canvas)
ring_core.cut(canvas, "tap", box(3000, -ring_core.WIDTH, 3000 + width, 0))
ring_core.write(canvas)
