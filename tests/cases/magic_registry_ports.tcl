# ============================================================================
# magic_registry_ports.tcl: uxel_tapdh ended with its ports swapped
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    set w [expr {2 * $uxel::t::site_w}]
    uxel::cell_begin uxel_tapdh $w K K
    uxel::vdd_band -$uxel::t::nw_overhang [expr {$w + $uxel::t::nw_overhang}]
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {VSS VDD}
}
