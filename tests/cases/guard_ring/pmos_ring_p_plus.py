# Guard ring p+ around PMOS case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Put psdm over the PMOS ring
layout = draw.standard_cell("gr_pmos_ring_p_plus", pmos_implant="psdm")
draw.write(layout, draw.output_folder(), "pmos_ring_p_plus.gds")
