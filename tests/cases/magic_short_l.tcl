# ============================================================================
# magic_short_l.tcl: hv NMOS 5 nm under its minimum L
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_short 4.32 K H
    uxel::dev M1 sg13_hv_nmos 1.0 0.445 2.0 1.5
}
