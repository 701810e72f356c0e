# Guard ring lone dummy case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout = draw.standard_cell("gr_dummy_alone")
top = layout.top_cell()

# Ring a dummy on its own, so that no schematic device gives its net
origin = (draw.NMOS_ORIGIN[0] - 6.0, draw.NMOS_ORIGIN[1])
draw.dummy(top, *origin, "nsdm")
draw.ring(top, *draw.ring_box(origin), "psdm", "VSS")

draw.write(layout, draw.output_folder(), "dummy_alone.gds")
