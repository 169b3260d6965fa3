# ============================================================================
# magic_bad_device.tcl: a device the kit generators lack
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_bad 4.32 K H
    uxel::dev M1 sg13_hv_nfet 1.0 0.45 2.0 1.5
}
