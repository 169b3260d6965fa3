# Own test input: an hv substrate tie drawn by uxel::rect (not a device) 0.50 um
# from an lv NMOS's Activ: ThickGateOx grown around the tie reaches the lv Activ (R5).
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_tie 4.32 K H
    uxel::dev ML sg13_lv_nmos 0.5 0.13 1.50 1.00
    # ML's Activ ends at x = 1.905; the tie starts 0.50 um further right.
    uxel::rect hvpsd 2.405 0.75 2.805 1.25
    uxel::cell_end $::env(UXEL_BUILD) {}
}
