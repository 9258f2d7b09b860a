# Usage: $PYTHON_EXE layout/png.py build/layout/popfe_core.gds doc/popfe_core.png
# Draws the core's GDS, as written by make layout, with the kit's KLayout layer colours.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
