# Resistor implant block

# Magic writes IHP's rppd without its EXTBlock layer (111/0), so this adds it to the
# GDS over each rppd cell's poly, grown by 0.18 um as in the kit's Magic output rules.
# Usage: python3 layout/extblock.py LAYOUT.gds
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: extblock.py LAYOUT.gds")
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

# Cover each resistor cell's poly
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.begin_shapes_rec(poly))
    if region.is_empty():
        sys.exit(f"extblock: resistor cell {cell.name} has no poly")
    cell.shapes(block).insert(region.bbox().enlarged(grow, grow))
    count += 1
if count == 0:
    sys.exit("extblock: no rppd cell found")
layout.write(path)
print(f"extblock: added EXTBlock to {count} resistor cells in {path}")
