# Guard ring missing case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Drop the NMOS ring
layout = draw.standard_cell("gr_ring_missing", nmos_ring=False)
draw.write(layout, draw.output_folder(), "ring_missing.gds")
