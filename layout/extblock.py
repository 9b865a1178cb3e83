#!/usr/bin/env python3
# ==============================================================================
#  extblock.py          adds EXTBlock over Magic's rppd resistors
# ==============================================================================
# Magic writes rppd without EXTBlock (111/0). The kit's deck wants it around the
# whole resistor poly with 0.18 um to spare (Rppd.d), as the kit's PCell draws.
import sys

import klayout.db as db

MARGIN_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
extblock = layout.layer(111, 0)
poly = [layout.layer(5, 0), layout.layer(128, 0)]
margin = int(round(MARGIN_UM / layout.dbu))

for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region()
    for layer in poly:
        body.insert(cell.shapes(layer))
    if not body.is_empty():
        cell.shapes(extblock).insert(body.bbox().enlarged(margin, margin))

layout.write(path)
