# ============================================================================
# tapcell.tcl: uxel_tapdh taps on the uxel_dh rows
# ============================================================================

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# The kit has no endcap or well-tie cells, so rows are cut round blockages here.
cut_rows

# Every uxel cell ties its own wells, and the kit's latch-up rules (LU.a, LU.b)
# pass on the block with no tap inside a row, so uxel_tapdh stands only at both
# ends of each uxel_dh row. tapcell places only on rows of the master's site.
tapcell -endcap_master uxel_tapdh

# ---- Row ends --------------------------------------------------------------
set block [ord::get_db_block]
set rows  [uxel::block::db_rows $block uxel_dh]
if {[llength $rows] == 0} { error "tapcell.tcl: the floorplan has no uxel_dh row" }
foreach row $rows {
    set box [$row getBBox]
    set faults [uxel::block::tap_faults [$box xMin] [$box xMax] \
        [uxel::block::db_row_intervals $block $row uxel_tapdh]]
    if {[llength $faults] > 0} {
        error "tapcell.tcl: row [$row getName]: [join $faults {, }] (dbu)"
    }
}
puts "uxel: taps at both ends of [llength $rows] uxel_dh rows"
