# Bounding box of a GDS top cell
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: cell_box.py GDS")
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"cell_box: {sys.argv[1]} has {len(tops)} top cells, not one")
box = tops[0].dbbox()
if box.empty():
    sys.exit(f"cell_box: top cell {tops[0].name} of {sys.argv[1]} is empty")
print(f"cell = {tops[0].name}")
print(f"width_um = {box.width():.3f}")
print(f"height_um = {box.height():.3f}")
print(f"area_um2 = {box.width() * box.height():.0f}")
