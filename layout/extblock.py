# EXTBlock over the rppd bodies that Magic wrote
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# cover each body and its contact heads as the kit's PCell does
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
if bodies.is_empty():
    sys.exit(f"extblock: no rppd body on {POLYRES} in {gds}")
heads = round(0.61 / layout.dbu)
sides = round(0.18 / layout.dbu)
block = bodies.sized(sides, heads, 2)

# close the gaps between neighbouring segments, which are under the 0.31 um spacing
bridge = round(0.2 / layout.dbu)
block = block.sized(bridge, 0, 2).merged().sized(-bridge, 0, 2)
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(gds)
print(f"extblock: {bodies.count()} rppd bodies covered in {gds}")
