# Deliberate test bug, planted in a copy of the built uxel_isoand_x1 GDS by tests/kitdeck.test and by signoff's faults check.
# ============================================================================
# antenna_plate.py: Metal1 plate on input A
# ============================================================================
# A Metal1 wire runs from input A's Metal1 out past the right
# edge to a 20 x 20 um Metal1 plate. Net A reaches only gates (0.169 um2), so its
# Metal1 area ratio far exceeds Ant.b's 200 and the kit's antenna rules must flag it.
# Run: $PYTHON_EXE tests/faults/antenna_plate.py IN.gds OUT.gds
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
if top.name != "uxel_isoand_x1":
    sys.exit(f"antenna_plate: top cell is {top.name}, not uxel_isoand_x1")
metal1 = layout.layer(8, 0)

# Wire at y 5.78 to 5.98 from A's pin (x 2.255 to 2.545, y 5.735 to 6.025) to
# the plate
for box in (db.DBox(2.40, 5.78, 22.88, 5.98), db.DBox(22.88, -5.0, 42.88, 15.0)):
    top.shapes(metal1).insert(box.to_itype(layout.dbu))
layout.write(target)
