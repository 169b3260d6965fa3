# ============================================================================
# magic_psd_band.tcl: pSD bands written into the GDS
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_psd_band 0.96 K K
    uxel::vdd_band -0.24 1.20
    uxel::psd_band -0.07 1.03
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {VDD VSS}
}
