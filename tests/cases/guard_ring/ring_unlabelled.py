# Guard ring unlabelled case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Leave the NMOS ring unlabelled
layout = draw.standard_cell("gr_ring_unlabelled", nmos_net=None)
draw.write(layout, draw.output_folder(), "ring_unlabelled.gds")
