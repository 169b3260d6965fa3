# ============================================================================
# magic_width.tcl: a cell 17.5 sites wide
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_width 8.40 K H
}
