# EXTBlock over rppd resistors
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres, gatpoly, extblock = (layout.layer(number, 0) for number in (128, 5, 111))

# Magic writes rppd without EXTBlock, which the kit's LVS needs; cover each
# resistor's poly, 0.18 um beyond it (Rppd.d)
count = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly)).interacting(body) + body
    cell.shapes(extblock).insert(poly.merged().sized(int(round(0.18 / layout.dbu))))
    count += 1
    print(f"extblock: {cell.name}")

if count == 0:
    sys.exit(f"extblock: no rppd found in {path}")
layout.write(path)
print(f"extblock: {count} cells in {path}")
