# ============================================================================
# magic_lv_in_tgo.tcl: lv NMOS in an hv NMOS's grown ThickGateOx
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_tgo 4.32 K H
    # Activ 0.50 apart, where grown ThickGateOx needs 0.27 + 0.27 (R5); the check
    # runs in cell_end
    uxel::dev MH sg13_hv_nmos 0.6 0.45 1.50 1.00
    uxel::dev ML sg13_lv_nmos 0.5 0.13 2.97 1.00
    uxel::cell_end $::env(UXEL_BUILD) {}
}
