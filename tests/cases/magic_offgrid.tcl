# ============================================================================
# magic_offgrid.tcl: a device off the 5 nm grid
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_grid 4.32 K H
    uxel::dev M1 sg13_lv_nmos 0.5 0.13 2.0 1.502
}
