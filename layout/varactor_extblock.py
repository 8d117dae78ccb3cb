# ----------------------------------------------------------------------
# varactor_extblock.py  EXTBlock over every rppd body and head
# ----------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and
# LVS decks need to see a poly resistor. It is added in each resistor
# cell, 0.18 um around the resistor's GatPoly (Rppd.d).

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
enclosure = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    poly = (db.Region(cell.shapes(gatpoly)) + body).merged()
    cell.shapes(extblock).insert(poly.sized(enclosure).merged())

layout.write(path)
