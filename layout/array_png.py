# =============================================================================
# array_png.py -- picture of the drawn array in the kit's colours
# =============================================================================
# Usage: $PYTHON_EXE layout/array_png.py GDS PNG

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: array_png.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"array_png.py: no layout {gds}")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"array_png.py: no layer properties {layers}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 720, 960)
