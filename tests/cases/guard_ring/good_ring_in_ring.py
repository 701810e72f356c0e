# Guard ring nested rings case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout = draw.standard_cell("gr_good_ring_in_ring")
top = layout.top_cell()

# Ring the VSS ring of the NMOS with a second p+ ring on OUT
left, bottom, right, top_edge = draw.ring_box(draw.NMOS_ORIGIN)
draw.ring(top, left - 1.0, bottom - 1.0, right + 1.0, top_edge + 1.0, "psdm", "OUT")

draw.write(layout, draw.output_folder(), "good_ring_in_ring.gds")
