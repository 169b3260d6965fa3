# ============================================================================
# uxel_filldh.tcl: fill, double height
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
    # one site, two K edges, no devices
    set w [expr {1 * $uxel::t::site_w}]
    uxel::cell_begin uxel_filldh $w K K
    uxel::vdd_band -$uxel::t::nw_overhang [expr {$w + $uxel::t::nw_overhang}]

    # A P+ tie under each VSS rail, with its pSD, so that a kit cell's rail pSD
    # beside it keeps the kit's band and its area (pSD.k)
    uxel::rail_tie VSS [list [list 0 $w lv]]

    # The kit's PMOS-band pSD across the cell, so that the pSD of kit cells on
    # both sides merges with it instead of leaving a gap under pSD.b
    uxel::psd_band -$uxel::t::psd_band_reach [expr {$w + $uxel::t::psd_band_reach}]

    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {VDD VSS}
}
