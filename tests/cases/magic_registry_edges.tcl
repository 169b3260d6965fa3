# ============================================================================
# magic_registry_edges.tcl: uxel_lsdn_x1 begun with an H edge
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin uxel_lsdn_x1 4.32 K H
}
