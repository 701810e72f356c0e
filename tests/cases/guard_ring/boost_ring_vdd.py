# Guard ring boosted well tied to VDD case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Tie the ring of the boosted PMOS to VDD
layout = draw.standard_cell("gr_boost_ring_vdd", boost_net="VDD")
draw.write(layout, draw.output_folder(), "boost_ring_vdd.gds")
