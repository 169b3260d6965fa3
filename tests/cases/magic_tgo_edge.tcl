# ============================================================================
# magic_tgo_edge.tcl: hv NMOS ThickGateOx 0.425 um from a K edge
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_tgo_edge 4.32 K K
    # Activ 1.13 wide centred at x = 1.26 starts at 0.695; grown by 0.27, 0.425
    uxel::dev MH sg13_hv_nmos 1.0 0.45 1.26 1.00 -gate none
    uxel::cell_end $::env(UXEL_BUILD) {}
}
