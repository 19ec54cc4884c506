# =============================================================================
# array_png.py -- picture of a drawn block in the kit's colours
# =============================================================================
# Usage: $PYTHON_EXE layout/array_png.py GDS PNG [WIDTH HEIGHT]

import os
import sys

import klayout.lay as lay

if len(sys.argv) not in (3, 5):
    sys.exit("usage: array_png.py GDS PNG [WIDTH HEIGHT]")
gds, png = sys.argv[1:3]
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) == 5 else (720, 960)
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
view.save_image(png, width, height)
