"""Renders a GDS to a PNG with the kit's layer colours, for the plots in doc/layout/."""

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 5:
    sys.exit("usage: render.py LAYOUT.gds PLOT.png WIDTH HEIGHT")
source, plot, width, height = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(plot, width, height)
