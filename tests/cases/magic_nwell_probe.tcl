# ============================================================================
# magic_nwell_probe.tcl: generated PMOS wells, lv upright and hv turned
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_nwell_probe 4.80 K K
    uxel::dev MPL sg13_lv_pmos 0.5 0.13 1.20 2.00 -gate none
    uxel::dev MPH sg13_hv_pmos 0.6 0.45 3.50 5.00 -nf 2 -rot 90 -gate none
    foreach item $uxel::nwell {
        lassign $item name r
        puts "NW [lmap v $r {uxel::fmt $v}]"
    }
    uxel::cell_end $::env(UXEL_BUILD) {}
}
