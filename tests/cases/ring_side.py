# Substrate ring without one side

import sys

import ring_core
from hebrix.draw import box

inner, width = ring_core.INNER, ring_core.WIDTH
outer = inner.enlarged(width, width)
sides = {
    "left": box(outer.left, inner.bottom, inner.left, inner.top),
    "right": box(inner.right, inner.bottom, outer.right, inner.top),
    "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
    "top": box(outer.left, inner.top, outer.right, outer.top),
}
canvas = ring_core.block(f"without_{sys.argv[2]}")
ring_core.core(canvas)
ring_core.draw_ring(canvas)
ring_core.cut(canvas, "tap", sides[sys.argv[2]])
ring_core.write(canvas)
