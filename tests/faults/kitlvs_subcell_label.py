# Deliberate test bug, planted by tests/kitdeck.test in a copy of a built GDS.
# ============================================================================
# kitlvs_subcell_label.py: device-cell label on a port
# ============================================================================
# It puts the text "D" on Metal1 (8/25) inside one device subcell, on Metal1 that
# joins a port's Metal1, as Magic's device generators did (review row S2). In the
# flat layout that net then carries two names, so the kit's LVS in strict port mode
# must fail. Nothing else is changed.
# Run: $PYTHON_EXE tests/faults/kitlvs_subcell_label.py IN.gds OUT.gds
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
metal1 = layout.layer(8, 0)
label = layout.layer(8, 25)

# Top-level port texts, in name order
ports = sorted((shape.text_string, shape.text.trans.disp)
               for shape in top.shapes(label).each(db.Shapes.STexts))
flat = db.Region(top.begin_shapes_rec(metal1)).merged()

def find_place():
    for name, point in ports:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        net = flat.interacting(probe)
        for instance in sorted(top.each_inst(), key=lambda i: i.cell.name):
            for shape in instance.cell.shapes(metal1).each():
                placed = db.Region(shape.polygon.transformed(instance.trans))
                if not placed.interacting(net).is_empty():
                    return name, instance.cell, shape.bbox().center()
    return None


place = find_place()
if place is None:
    sys.exit(f"kitlvs_subcell_label: no device Metal1 joins a port in {source}")
port, child, centre = place
child.shapes(label).insert(db.Text("D", db.Trans(centre.x, centre.y)))
layout.write(target)
print(f"kitlvs_subcell_label: 'D' in {child.name} on the Metal1 of {port}")
