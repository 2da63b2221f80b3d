# Makes doc/integrator1_layout.png from build/gds/integrator1.gds: $PYTHON_EXE layout/integrator1_png.py
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator1_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 400)
