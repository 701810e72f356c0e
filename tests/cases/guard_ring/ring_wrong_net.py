# Guard ring wrong net case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Label the NMOS ring OUT
layout = draw.standard_cell("gr_ring_wrong_net", nmos_net="OUT")
draw.write(layout, draw.output_folder(), "ring_wrong_net.gds")
