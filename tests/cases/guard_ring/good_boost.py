# Guard ring boosted well case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Ring the boosted PMOS with its own well net
layout = draw.standard_cell("gr_good_boost", boost_net="BOOST")
draw.write(layout, draw.output_folder(), "good_boost.gds")
