# Guard ring hierarchy case

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# Keep the transistors in subcells so that the deck must flatten
layout = draw.standard_cell("gr_good_hierarchy", devices_in_subcells=True)
draw.write(layout, draw.output_folder(), "good_hierarchy.gds")
