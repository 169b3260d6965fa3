# uxel_filldh: fill, double height, one site. Rails and the VDD NWell band only;
# two K edges, no devices, no Activ.
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
set w [expr {1 * $uxel::t::site_w}]
uxel::cell_begin uxel_filldh $w K K
uxel::vdd_band -$uxel::t::nw_overhang [expr {$w + $uxel::t::nw_overhang}]
uxel::rail_pins
uxel::cell_end $::env(UXEL_BUILD) {VDD VSS}
}
