# EXTBlock for the drawn poly resistors

# Magic's GDS leaves out the EXTBlock (111/0) that marks an rppd for the kit's decks, so it is
# added here over each resistor's poly, 0.18 um wide as the Rppd.d rule asks.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly, marker, block = (layout.layer(number, 0) for number in (5, 128, 111))

# Cover the poly of every resistor marker
count = 0
for cell in layout.each_cell():
    markers = db.Region(cell.shapes(marker))
    if markers.is_empty():
        continue
    bodies = db.Region(cell.shapes(poly)).interacting(markers) + markers
    cell.shapes(block).insert(bodies.merged().sized(int(round(0.18 / layout.dbu))))
    count += markers.count()

layout.write(path)
print(f"extblock: covered {count} resistors in {path}")
