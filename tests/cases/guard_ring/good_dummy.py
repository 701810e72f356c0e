# Guard ring shared dummy case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout = draw.standard_cell("gr_good_dummy", nmos_ring=False)
top = layout.top_cell()

# Put a dummy left of the NMOS and ring both
x, y = draw.NMOS_ORIGIN
draw.dummy(top, x - 2.0, y, "nsdm")
left, bottom, right, top_edge = draw.ring_box(draw.NMOS_ORIGIN)
draw.ring(top, left - 2.0, bottom, right, top_edge, "psdm", "VSS")

draw.write(layout, draw.output_folder(), "good_dummy.gds")
