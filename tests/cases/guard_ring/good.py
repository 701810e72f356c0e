# Guard ring good case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Ring both devices
layout = draw.standard_cell("gr_good")
draw.write(layout, draw.output_folder(), "good.gds")
