# Closed substrate ring

import ring_core

canvas = ring_core.block("closed")
ring_core.core(canvas)
ring_core.draw_ring(canvas)
ring_core.write(canvas)
