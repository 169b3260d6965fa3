# ============================================================================
# magic_rail_band.tcl: Metal2 5 nm into the VDD rail's band
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_band 2.40 K K
    # ends 0.35 below the rail's centre line, where 0.355 is kept (D1)
    uxel::rect metal2 1.0 2.0 1.29 3.43
}
