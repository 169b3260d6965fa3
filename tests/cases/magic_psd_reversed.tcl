# ============================================================================
# magic_psd_reversed.tcl: a pSD band given right to left
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_psd_reversed 0.96 K K
    uxel::psd_band 1.03 -0.07
}
