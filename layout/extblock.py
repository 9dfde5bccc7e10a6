"""Add EXTBlock (111/0) over each rppd, which Magic's GDS writer leaves out.

The block covers the resistor's body (PolyRes, 128/0) and its contact heads
(GatPoly touching the body) with the 0.18 um margin of the kit's own PCell, and
closes gaps narrower than EXTBlock's 0.31 um spacing rule.
"""
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
unit = layout.dbu

body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
block = (body + poly.interacting(body)).merged().sized(round(0.18 / unit))
gap = round(0.155 / unit)
block = block.sized(gap).sized(-gap)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(target)
