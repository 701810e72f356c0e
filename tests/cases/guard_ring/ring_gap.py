# Guard ring gap case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout = draw.standard_cell("gr_ring_gap")
top = layout.top_cell()

# Cut one contact width through the right side of the NMOS ring
left, bottom, right, top_edge = draw.ring_box(draw.NMOS_ORIGIN)
middle = (bottom + top_edge) / 2
half = draw.CONTACT / 2
draw.cut(top, ("tap", "licon", "li", "mcon", "met1"),
         right - 0.1, middle - half, right + draw.RING_WIDTH + 0.1, middle + half)

draw.write(layout, draw.output_folder(), "ring_gap.gds")
