# Well ring of n+ tap in NWell

import ring_core

canvas = ring_core.block("well")
ring_core.core(canvas)
ring_core.draw_ring(canvas, "well")
ring_core.write(canvas)
