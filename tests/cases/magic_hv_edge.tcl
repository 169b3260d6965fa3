# ============================================================================
# magic_hv_edge.tcl: hv N+ Activ 0.855 um from an H edge
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_edge 4.32 K H
    # Activ of a 1.13 um wide hv NMOS centred at x = 2.9 ends at 3.465, 0.855 from
    # 4.32, at a height in the band's reach (R8)
    uxel::dev M1 sg13_hv_nmos 1.0 0.45 2.90 2.0
}
