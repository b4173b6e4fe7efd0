#------------------------------------------------------------------------------
# layout.py  renders a drawn cell to a small PNG
#------------------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plots/layout.py build/layout/CELL.gds doc/plots/CELL_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

#---- view
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

#---- picture, 700 pixels on the long side
box = view.active_cellview().cell.dbbox()
scale = 700.0 / max(box.width(), box.height())
view.save_image(png, max(64, round(box.width() * scale)), max(64, round(box.height() * scale)))
