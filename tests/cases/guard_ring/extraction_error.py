# Guard ring extraction error case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

layout = draw.standard_cell("gr_extraction_error")
top = layout.top_cell()

# Lay poly over the end of the NMOS diffusion, a gate with diffusion on one side only
x, y = draw.NMOS_ORIGIN
draw.box(top, "poly", x + 1.3, y - 0.3, x + 1.6, y + 1.3)

draw.write(layout, draw.output_folder(), "extraction_error.gds")
