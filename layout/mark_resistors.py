"""Add the EXTBlock mark (111/0) over every rppd body in a GDS written by Magic."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(128, 0)
extblock = layout.layer(111, 0)
if polyres is None:
    sys.exit(f"{path}: no rppd found")

marked = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    # The mark overhangs the poly sideways by 0.18 um (Rppd.d) and stops at the heads, because
    # Magic reads a head under EXTBlock as resistor too.
    for shape in bodies.each():
        box = shape.bbox()
        cell.shapes(extblock).insert(db.Box(box.left - 200, box.bottom, box.right + 200, box.top))
    marked += 1

layout.write(path)
print(f"{path}: EXTBlock added in {marked} resistor cells")
