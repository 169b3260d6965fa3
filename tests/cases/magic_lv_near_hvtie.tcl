# ============================================================================
# magic_lv_near_hvtie.tcl: lv NMOS near an hv tie drawn as a shape
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_tie 4.32 K H
    uxel::dev ML sg13_lv_nmos 0.5 0.13 1.50 1.00
    # ML's Activ ends at x = 1.905; the tie starts 0.50 um further right, inside
    # the ThickGateOx that Magic grows around it (R5).
    uxel::rect hvpsd 2.405 0.75 2.805 1.25
    uxel::cell_end $::env(UXEL_BUILD) {}
}
