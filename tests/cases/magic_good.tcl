# ============================================================================
# magic_good.tcl: a valid cell, one device of each kind
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    uxel::cell_begin t_good 4.32 K H
    uxel::dev MN sg13_hv_nmos 1.0 0.45 2.00 1.40 -nf 2
    uxel::dev MP sg13_hv_pmos 0.8 0.40 2.00 5.00 -rot 90 -gate top -reason "a test of turned devices"
    # the generator's own labels beside where uxel::sd and uxel::gate put them
    foreach {n lab k kind} {MN D0 0 sd MN S1 1 sd MN G0 0 gate MP D 0 sd MP S 1 sd MP G 0 gate} {
        lassign [uxel::at $n $lab] lx ly
        if {$kind eq "sd"} { lassign [uxel::sd $n $k] cx cy } else { lassign [uxel::gate $n $k top] cx cy }
        puts "POS $n $lab label [uxel::fmt $lx] [uxel::fmt $ly] computed [uxel::fmt $cx] [uxel::fmt $cy]"
    }
    uxel::cell_end $::env(UXEL_BUILD) {}
}
