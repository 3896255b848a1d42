# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Open the layout with the kit's colours, every level shown
print(f"layout_png: reading {gds_path}")
view = lay.LayoutView()
view.load_layout(gds_path, True)
if os.path.exists(layer_props):
    view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the aspect of the cell
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png_path, width, height)
print(f"layout_png: wrote {png_path} ({width} x {height}) of a {box.width():.1f} x {box.height():.1f} um cell")
