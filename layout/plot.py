"""plot: a small PNG of the drawn core for the datasheet, with the kit's layer colours.

Run: $PYTHON_EXE layout/plot.py [build/layout/core.gds] [doc/core_layout.png]
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 600, 600, 0, 0, 0, view.box(), True)
