# Deliberate test bug, planted by signoff's faults check in a copy of the project (R5).
# ============================================================================
# tgo_cut.py: ThickGateOx cut over MON's gate
# ============================================================================
# A KLayout step on the built GDS: it cuts ThickGateOx (44/0) over the gate of MON, the
# hv NMOS of uxel_lsup_x1's output stage, so the marker's edge crosses that device.
# The layout is flattened first; nothing else is changed. Both lvs and drc must fail.
# Run: klayout -b -r tests/faults/tgo_cut.py -rd gds=build/gds/uxel_lsup_x1.gds
import klayout.db as db

path = gds  # noqa: F821 (given by klayout -rd gds=...)
ly = db.Layout()
ly.read(path)
top = ly.top_cell()
if top.name != "uxel_lsup_x1":
    raise SystemExit("tgo_cut: top cell is %s, not uxel_lsup_x1" % top.name)
tgo = ly.layer(44, 0)
top.flatten(-1, True)
region = db.Region(top.shapes(tgo))
if region.is_empty():
    raise SystemExit("tgo_cut: no ThickGateOx in %s" % path)
# MON's gate: L 0.45 um centred at x = 6.465 um, channel y 0.70 .. 1.30 um.
cut = db.Region(db.DBox(6.24, 0.40, 6.69, 1.60).to_itype(ly.dbu))
top.shapes(tgo).clear()
top.shapes(tgo).insert(region - cut)
ly.write(path)
