# Layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(properties):
    sys.exit(f"picture: no layer properties at {properties}")

# Load the layout with the kit's colours, every level shown
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Keep the picture's shape to the cell's
cell = view.cellview(index).cell
box = cell.dbbox().enlarged(1.0, 1.0)
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"picture: {png} made by layout/picture.py from {gds}, {width} x {height}, cell {cell.name}")
