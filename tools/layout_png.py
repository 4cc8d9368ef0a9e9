import os
import sys

from klayout import lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hb_opamp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/hb_opamp_layout.png"
width = 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the frame follows the cell's aspect ratio, so the picture carries no empty band
box = view.active_cellview().cell.dbbox()
height = max(200, int(round(width * box.height() / box.width())))
view.save_image(png, width, height)
