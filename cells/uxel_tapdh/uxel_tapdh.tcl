# ============================================================================
# uxel_tapdh.tcl: substrate and NWell ties, double height
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
    # two sites, two K edges, no devices
    set w [expr {2 * $uxel::t::site_w}]
    uxel::cell_begin uxel_tapdh $w K K
    uxel::vdd_band -$uxel::t::nw_overhang [expr {$w + $uxel::t::nw_overhang}]

    # P+ under both VSS rails, N+ under VDD, full width
    uxel::rail_tie VSS [list [list 0 $w lv]]
    uxel::rail_tie VDD [list [list 0 $w lv]]

    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {VDD VSS}
}
