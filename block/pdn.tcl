# ============================================================================
# pdn.tcl: power grid of the routed block
# ============================================================================

# ---- Global connections ----------------------------------------------------
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground

# global_connect skips dont_touch instances (ODB-0383), and the floorplan hook
# has set dont_touch on the shifters: the flag is lifted around it.
set held {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} {
        lappend held $inst
        $inst setDoNotTouch 0
    }
}
global_connect
foreach inst $held {
    $inst setDoNotTouch 1
}

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH

# ---- Core grid -------------------------------------------------------------
define_pdn_grid -name core -voltage_domains CORE -pins {TopMetal1 TopMetal2}

# Three rings (VDD, VSS, VDDH): 4.5 + 3 x 5.0 + 2 x 2.0 = 23.5 um, inside the
# 25 um core margin.
add_pdn_ring -grid core -layers {TopMetal1 TopMetal2} -widths 5.0 -spacings 2.0 \
    -core_offsets 4.5 -nets {VDD VSS VDDH} -connect_to_pads

# Rails
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 \
    -followpins -extend_to_core_ring -nets {VDD VSS}

# VDDH pin of the uxel cells: Metal3 at y = 5.04 in an R0 uxel_dh row and at
# 2.52 in an MX one. The rows alternate from the core origin, so two sets of
# pitch 15.12 cover both flips. pdngen trims a strap back to its outermost
# vias before any cell is placed, which would leave the VDDH pins of cells
# near the core edge bare: the straps run on to the ring, held at both ends.
add_pdn_stripe -grid core -layer Metal3 -width 0.44 -pitch 15.12 -offset 5.04 \
    -nets VDDH -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal3 -width 0.44 -pitch 15.12 -offset 10.08 \
    -nets VDDH -extend_to_core_ring

# Top straps: VDDH shares the TopMetal1 set, a third of the pitch apart.
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 75.6 -offset 13.6 \
    -nets {VDD VSS VDDH} -extend_to_core_ring
add_pdn_stripe -grid core -layer TopMetal2 -width 2.2 -pitch 75.6 -offset 13.6 \
    -nets {VDD VSS} -extend_to_core_ring

add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {Metal3 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}
