# Closed p+ tap ring without contacts or Metal1

import ring_core

canvas = ring_core.block("uncontacted")
ring_core.core(canvas)
ring_core.draw_ring(canvas)
for layer in ("contact", "metal1"):
    ring_core.cut(canvas, layer, ring_core.INNER.enlarged(2000, 2000))
ring_core.write(canvas)
