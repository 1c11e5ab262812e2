# Substrate ring with nothing inside

import ring_core

canvas = ring_core.block("alone")
ring_core.draw_ring(canvas)
ring_core.write(canvas)
