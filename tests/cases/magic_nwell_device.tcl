# ============================================================================
# magic_nwell_device.tcl: a PMOS well 0.615 um below the VDD band
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_nwell_device 2.88 K K
    uxel::vdd_band -0.24 3.12
    # Activ y 0.325..0.825, its generated NWell 0.31 beyond, up to y = 1.135
    uxel::dev MP sg13_lv_pmos 0.5 0.13 1.44 0.575 -gate none
    uxel::cell_end $::env(UXEL_BUILD) {}
}
