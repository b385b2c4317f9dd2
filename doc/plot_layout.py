import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(colours):
    view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# the height follows the cell
box = view.active_cellview().cell.dbbox()
width = 480
view.save_image(png, width, int(width * box.height() / box.width()))
