# Guard ring nested rings on the wrong net case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Tie the inner p+ ring of the NMOS to OUT and the outer one to VSS
layout = draw.standard_cell("gr_ring_in_ring_wrong_net", nmos_net="OUT")
top = layout.top_cell()
left, bottom, right, top_edge = draw.ring_box(draw.NMOS_ORIGIN)
draw.ring(top, left - 1.0, bottom - 1.0, right + 1.0, top_edge + 1.0, "psdm", "VSS")

draw.write(layout, draw.output_folder(), "ring_in_ring_wrong_net.gds")
