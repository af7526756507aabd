#!/usr/bin/env python3
import sys

import klayout.db as db

MARGIN = 0.18

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
source, target = sys.argv[1:]

layout = db.Layout()
layout.read(source)
poly = [layout.find_layer(5, 0), layout.find_layer(128, 0)]
if poly[1] is None:
    sys.exit(f"extblock: {source} holds no PolyRes (128/0)")
extblock = layout.layer(111, 0)

# the resistor with its heads, grown by the margin that the kit's EXTBlock rule draws
for cell in layout.each_cell():
    body = db.Region()
    for index in poly:
        if index is not None:
            body += db.Region(cell.shapes(index))
    if not body.is_empty():
        grow = round(MARGIN / layout.dbu)
        cell.shapes(extblock).insert(body.merged().sized(grow))
layout.write(target)
