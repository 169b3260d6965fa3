# uxel_tapdh: substrate and NWell ties, double height, two sites. P+ ties under both
# VSS rails and an N+ tie under the VDD rail, full width; two K edges, no devices.
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
set w [expr {2 * $uxel::t::site_w}]
uxel::cell_begin uxel_tapdh $w K K
uxel::vdd_band -$uxel::t::nw_overhang [expr {$w + $uxel::t::nw_overhang}]
uxel::rail_tie VSS [list [list 0 $w lv]]
uxel::rail_tie VDD [list [list 0 $w lv]]
uxel::rail_pins
uxel::cell_end $::env(UXEL_BUILD) {VDD VSS}
}
