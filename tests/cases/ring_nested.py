# Two substrate rings, one inside the other, with a slot in one of them

import sys

import ring_core
from hebrix.draw import box

inner, width = ring_core.INNER, ring_core.WIDTH
outer_inner = inner.enlarged(2000, 2000)
slots = {
    "inner": box(3000, inner.bottom - width, 3005, inner.bottom),
    "outer": box(3000, outer_inner.bottom - width, 3005, outer_inner.bottom),
}
canvas = ring_core.block(f"nested_open_{sys.argv[2]}")
ring_core.core(canvas)
ring_core.draw_ring(canvas)
ring_core.draw_ring(canvas, inner=outer_inner)
ring_core.cut(canvas, "tap", slots[sys.argv[2]])
ring_core.write(canvas)
