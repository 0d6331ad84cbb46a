# Resistor marker for the IHP GDS

import sys

import klayout.db as db

# cover each rppd body and its heads with EXTBlock
# Magic writes rppd without EXTBlock (111/0), and without it the deck sees no resistor.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
marker = layout.layer(128, 0)
implant = layout.layer(14, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.shapes(marker).is_empty():
        continue
    cell.shapes(block).insert(db.Region(cell.shapes(implant)).bbox())
    count += 1
layout.write(path)
print(f"extblock: {count} resistor cells marked in {path}")
