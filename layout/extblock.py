"""Add EXTBlock (111/0) over every rppd, which Magic leaves out of its GDS."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, marker, block = (layout.layer(number, 0) for number in (5, 128, 111))
grow = round(0.18 / layout.dbu)
merge = round(0.155 / layout.dbu)

# the kit's own rule: body and heads grown by 0.18 um, gaps under 0.31 um closed
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(marker))
    resistors = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
    if not resistors.is_empty():
        cell.shapes(block).insert(resistors.sized(grow).sized(merge).sized(-merge))

layout.write(path)
