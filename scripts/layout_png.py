# ----------------------------------------------------------------------------
# layout_png.py
# Picture of the drawn delay core
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/layout_png.py build/layout/vdelay.gds doc/vdelay_layout.png

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"layout_png.py: no layout at {source}")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# The core is long and low, so the picture is too.
view.save_image(target, 1600, 400)
