# Block without a ring

import ring_core

canvas = ring_core.block("bare")
ring_core.core(canvas)
ring_core.write(canvas)
