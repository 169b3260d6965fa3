# ============================================================================
# magic_tgo_probe.tcl: hv ties whose grown ThickGateOx tests the bridge
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_tgo_probe 9.60 K K

    # pairs a row, grown shapes 0.855, 0.86 and 0.865 apart (Activ gap + 0.54);
    # rows 2.0 apart, so grown rows stay 0.96 apart
    set y 0.60
    foreach gap {0.855 0.86 0.865} {
        set x2 [expr {2.00 + $gap + 2 * $uxel::t::tgo_grow}]
        foreach {name x} [list A 1.00 B $x2] {
            set r [list $x $y [expr {$x + 1.00}] [expr {$y + 0.50}]]
            uxel::rect hvpsd {*}$r
            puts "HV $name$gap [lmap v $r {uxel::fmt $v}]"
        }
        set y [expr {$y + 2.00}]
    }

    # a tie 0.30 square: Activ + 0.27 is under the 0.86 minimum width
    set r [list 5.00 $y 5.30 [expr {$y + 0.30}]]
    uxel::rect hvpsd {*}$r
    puts "HV T [lmap v $r {uxel::fmt $v}]"

    uxel::cell_end $::env(UXEL_BUILD) {}
}
