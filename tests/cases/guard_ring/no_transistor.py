# Guard ring case without transistors

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gr_no_transistor")

# Draw rings and metal only
draw.ring(top, *draw.ring_box(draw.NMOS_ORIGIN), "psdm", "VSS")
draw.box(top, "met1", 0.0, 0.0, 1.0, 0.5)

draw.write(layout, draw.output_folder(), "no_transistor.gds")
