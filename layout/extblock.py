# EXTBlock over the rppd and rhigh bodies that Magic wrote, and nSD over the rhigh ones
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
NSD = (7, 0)

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# cover each body and its contact heads as the kit's PCell does
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
if bodies.is_empty():
    sys.exit(f"extblock: no resistor body on {POLYRES} in {gds}")
heads = round(0.61 / layout.dbu)
sides = round(0.18 / layout.dbu)
block = bodies.sized(sides, heads, 2)

# close the gaps between neighbouring segments, which are under the 0.31 um spacing
bridge = round(0.2 / layout.dbu)
block = block.sized(bridge, 0, 2).merged().sized(-bridge, 0, 2)
top.shapes(layout.layer(*EXTBLOCK)).insert(block)

# rhigh is n-doped poly under both implants, and rule Rhi.b wants the nSD identical to the pSD
rhighs = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    psd = db.Region(cell.shapes(layout.layer(*PSD)))
    if psd.is_empty():
        sys.exit(f"extblock: no pSD in {cell.name} of {gds}")
    cell.shapes(layout.layer(*NSD)).insert(psd.merged())
    rhighs += 1
layout.write(gds)
print(f"extblock: {bodies.count()} resistor bodies covered in {gds}, nSD on {rhighs} rhigh cells")
