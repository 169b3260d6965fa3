# ============================================================================
# pkgIndex.tcl: package index of uxel, written by hand
# ============================================================================

# layout.tcl only inside Magic, where magic::gencell exists
package ifneeded uxel 0.1 [list apply {{dir} {
    source [file join $dir .. .. tech uxel_template.tcl]
    source [file join $dir .. .. cells registry.tcl]
    source [file join $dir check.tcl]
    source [file join $dir gdsdate.tcl]
    source [file join $dir pins.tcl]
    if {[info commands magic::gencell] ne ""} { source [file join $dir layout.tcl] }
    package provide uxel 0.1
}} $dir]
