# ============================================================================
# magic_nwell_narrow.tcl: an NWell 0.615 um wide
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_nwell_narrow 2.40 K K
    uxel::rect nwell 0.60 1.75 1.215 5.81
    uxel::cell_end $::env(UXEL_BUILD) {}
}
