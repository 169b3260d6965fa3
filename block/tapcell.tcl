# ============================================================================
# tapcell.tcl: uxel_tapdh taps on the uxel_dh rows
# ============================================================================

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# The kit has no endcap or well-tie cells, so rows are cut round blockages here.
cut_rows

# tapcell places only on rows of the master's site. The endcaps put a tap at
# both ends of every run, and -distance 17 staggers the others no more than
# 34 um apart in a row.
tapcell -tapcell_master uxel_tapdh -endcap_master uxel_tapdh -distance 17

# ---- Tap spacing -----------------------------------------------------------
set block [ord::get_db_block]
set limit [expr {36 * [$block getDbUnitsPerMicron]}]
set rows  [uxel::block::db_rows $block uxel_dh]
if {[llength $rows] == 0} { error "tapcell.tcl: the floorplan has no uxel_dh row" }
foreach row $rows {
    set box [$row getBBox]
    set faults [uxel::block::tap_faults [$box xMin] [$box xMax] \
        [uxel::block::db_row_intervals $block $row uxel_tapdh] $limit]
    if {[llength $faults] > 0} {
        error "tapcell.tcl: row [$row getName]: [join $faults {, }] (dbu)"
    }
}
puts "uxel: taps on [llength $rows] uxel_dh rows, at both ends and at most 36 um apart"
