# ============================================================================
# vdd_off.test: core-supply-off bench, control and hand value
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches vdd_off.tcl]
source [file join $root tests listed_misses.tcl]

set typ typ_1p20V_3p30V_25C
set slow slow_1p08V_3p00V_125C

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# Netlists are the build's, build/extracted/CELL.spice, as 'make extract' writes
# them (make test and make check build them first). When one is missing, the
# first test that needs it runs 'signoff extract signoff/uxel.toml CELL' from the
# repository's root; if that writes no file, every test that needs it fails with
# the command's output.
proc extracted_netlist {{cell uxel_lsup_x1}} {
    global root extract_error
    set path [file join $root build extracted $cell.spice]
    if {[info exists extract_error($cell)]} { error $extract_error($cell) }
    if {[file isfile $path]} { return $path }
    set cmd [list signoff extract signoff/uxel.toml $cell]
    set here [pwd]
    cd $root
    try {
        set rc [catch {exec env PDK_ROOT=[uxel::bench::pdk_root] PDK=ihp-sg13g2 {*}$cmd < /dev/null 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc || ![file isfile $path]} {
        set extract_error($cell) "$path missing, and '[join $cmd]' (run in $root) did not write it: [string trim $out]"
        error $extract_error($cell)
    }
    return $path
}
set rundir [file join $root build tests runs vdd_off]
file delete -force $rundir

# ---- Figures of one ramp -----------------------------------------------------------
# Measures of one ramp: the cell's and the control's current and OUT over the last
# window, all at one value each, with changes from ARGS
proc ramp_measures {iu vu ik args} {
    set m [dict create iu_max $iu iu_min $iu vu_max $vu vu_min $vu ik_max $ik ik_min $ik vk_max 0.0 vk_min 0.0 \
        iu_end $iu vu_end $vu a_set 3.3 b_set 0.0 n_a 3.3 n_b 0.0 n_x2 0.0 n_y1 0.0]
    foreach {k v} $args { dict set m $k $v }
    return $m
}
test fig-1 {the VDDH current is a magnitude: the greater of MAX and MIN over the window} {
    list [dict get [uxel::vdd_off::figures [ramp_measures -1e-12 0.0 0.0 iu_min -2e-12] 3.3] ivddh] \
        [dict get [uxel::vdd_off::figures [ramp_measures 1e-12 0.0 0.0 iu_max 3e-12] 3.3] ivddh]
} {2e-12 3e-12}
test fig-2 {OUT at 89.9 % of VDDH is 0.101 from the nearer rail, at 90.1 % 0.099} {
    list [format %.4f [dict get [uxel::vdd_off::figures [ramp_measures 0 [expr {0.899 * 3.3}] 0] 3.3] rail_dist]] \
        [format %.4f [dict get [uxel::vdd_off::figures [ramp_measures 0 [expr {0.901 * 3.3}] 0] 3.3] rail_dist]]
} {0.1010 0.0990}
test fig-3 {OUT at 10.1 % of VDDH is 0.101 from the nearer rail, at 9.9 % 0.099} {
    list [format %.4f [dict get [uxel::vdd_off::figures [ramp_measures 0 [expr {0.101 * 3.0}] 0] 3.0] rail_dist]] \
        [format %.4f [dict get [uxel::vdd_off::figures [ramp_measures 0 [expr {0.099 * 3.0}] 0] 3.0] rail_dist]]
} {0.1010 0.0990}
test fig-4 {OUT that moves over the window counts its worst point} {
    format %.4f [dict get [uxel::vdd_off::figures [ramp_measures 0 0.0 0 vu_max [expr {0.2 * 3.3}]] 3.3] rail_dist]
} 0.2000
test fig-5 {OUT a little past a rail is that far from it} {
    format %.4f [dict get [uxel::vdd_off::figures [ramp_measures 0 -0.033 0] 3.3] rail_dist]
} 0.0100
test fig-6 {OUT swinging from rail to rail over the window is a whole VDDH from a rail} {
    format %.4f [dict get [uxel::vdd_off::figures [ramp_measures 0 0.0 0 vu_max 3.3] 3.3] rail_dist]
} 1.0000

# The worst of the runs: over ramps and over states, both orders and a tie
proc two_ramps {f1 f2} { return [list [list {A high} 1e-08 $f1] [list {A high} 1e-06 $f2]] }
proc two_states {f1 f2} { return [list [list {A high} 1e-08 $f1] [list {A low} 1e-08 $f2]] }
test worst-1 {the 10 ns ramp's current greater} {
    uxel::vdd_off::worst [two_ramps {ivddh 3e-12 rail_dist 0.01} {ivddh 2e-12 rail_dist 0.02}] ivddh
} {3e-12 {A high} 1e-08}
test worst-2 {the 1 us ramp's current greater} {
    uxel::vdd_off::worst [two_ramps {ivddh 2e-12 rail_dist 0.01} {ivddh 3e-12 rail_dist 0.02}] ivddh
} {3e-12 {A high} 1e-06}
test worst-3 {the rail distance of each ramp in both orders} {
    list [uxel::vdd_off::worst [two_ramps {rail_dist 0.05} {rail_dist 0.02}] rail_dist] \
        [uxel::vdd_off::worst [two_ramps {rail_dist 0.02} {rail_dist 0.05}] rail_dist]
} {{0.05 {A high} 1e-08} {0.05 {A high} 1e-06}}
test worst-4 {a tie goes to the first ramp} {
    uxel::vdd_off::worst [two_ramps {ivddh 2e-12} {ivddh 2e-12}] ivddh
} {2e-12 {A high} 1e-08}
test worst-5 {the current of each state in both orders (the held-out slow figures)} {
    list [uxel::vdd_off::worst [two_states {ivddh 63.3e-12} {ivddh 38.5e-12}] ivddh] \
        [uxel::vdd_off::worst [two_states {ivddh 38.5e-12} {ivddh 63.3e-12}] ivddh]
} {{63.3e-12 {A high} 1e-08} {63.3e-12 {A low} 1e-08}}
test worst-6 {the rail distance of each state in both orders} {
    list [uxel::vdd_off::worst [two_states {rail_dist 0.03} {rail_dist 0.01}] rail_dist] \
        [uxel::vdd_off::worst [two_states {rail_dist 0.01} {rail_dist 0.03}] rail_dist]
} {{0.03 {A high} 1e-08} {0.03 {A low} 1e-08}}
test worst-7 {a tie between the states goes to the first run} {
    uxel::vdd_off::worst [two_states {ivddh 2e-12} {ivddh 2e-12}] ivddh
} {2e-12 {A high} 1e-08}
test worst-8 {four runs: the worst is found in any place, its state and ramp named} {
    set out {}
    foreach k {0 1 2 3} {
        set runs {}
        foreach ramp {1e-08 1e-06} {
            foreach state {{A high} {A low}} { lappend runs [list $state $ramp {ivddh 1e-12}] }
        }
        lset runs $k 2 {ivddh 5e-12}
        lappend out [lrange [uxel::vdd_off::worst $runs ivddh] 1 2]
    }
    set out
} {{{A high} 1e-08} {{A low} 1e-08} {{A high} 1e-06} {{A low} 1e-06}}

# ---- The control ----------------------------------------------------------------------
test control-1 {the kit's LevelUp at 0.99 nA in both ramps passes} {
    uxel::vdd_off::check_control [two_ramps {control_ivddh 0.99e-9} {control_ivddh 0.99e-9}]
} {}
test control-2 {1.01 nA after the 10 ns ramp fails, naming the control and the ramp} {
    fails {uxel::vdd_off::check_control [two_ramps {control_ivddh 1.01e-9} {control_ivddh 0.99e-9}]} \
        "*not sound: control sg13g2_LevelUp draws 1.01 nA from VDDH after the 1e-08 s ramp*"
} ok
test control-3 {1.01 nA after the 1 us ramp fails} {
    fails {uxel::vdd_off::check_control [two_ramps {control_ivddh 0.99e-9} {control_ivddh 1.01e-9}]} "*after the 1e-06 s ramp*"
} ok
test control-4 {a control reading that is no number fails} {
    fails {uxel::vdd_off::check_control [two_ramps {control_ivddh nan} {control_ivddh 1e-12}]} "*control sg13g2_LevelUp: 'nan' is not a number after the 1e-08 s ramp*"
} ok
test control-5 {1.01 nA in the A low run fails, naming the state} {
    fails {uxel::vdd_off::check_control [two_states {control_ivddh 0.99e-9} {control_ivddh 1.01e-9}]} \
        "*draws 1.01 nA from VDDH after the 1e-08 s ramp, A low (limit 1 nA)*"
} ok

# ---- The latch state ------------------------------------------------------------------
test state-1 {A high: node A a hair over VDDH / 2 holds it, a hair under does not} {
    list [uxel::vdd_off::state_holds {A high} 1.651 3.3] [uxel::vdd_off::state_holds {A high} 1.649 3.3] \
        [uxel::vdd_off::state_holds {A high} 1.65 3.3]
} {1 0 0}
test state-2 {A low: a hair under holds it, a hair over does not} {
    list [uxel::vdd_off::state_holds {A low} 1.649 3.3] [uxel::vdd_off::state_holds {A low} 1.651 3.3] \
        [uxel::vdd_off::state_holds {A low} 1.65 3.3]
} {1 0 0}
test state-3 {a state the bench does not know fails} {
    fails {uxel::vdd_off::state_holds {B high} 3.3 3.3} "*unknown latch state 'B high' (known: A high, A low)*"
} ok

# Figures of a run with node A at release and at the end, B opposite
proc latch_run {a_set a_end {vddh 3.3}} {
    return [dict create latch_set [dict create a $a_set b [expr {$vddh - $a_set}]] \
        nodes [dict create a $a_end b [expr {$vddh - $a_end}]]]
}
test state-4 {a state held at release and at the end passes} {
    list [uxel::vdd_off::check_state {A high} 1e-08 [latch_run 3.3 3.3] 3.3] \
        [uxel::vdd_off::check_state {A low} 1e-06 [latch_run 0.0 0.0] 3.3]
} {{} {}}
test state-5 {A high lost by the end fails, naming the state, the ramp and the node voltages} {
    fails {uxel::vdd_off::check_state {A high} 1e-08 [latch_run 3.3 1.649] 3.3} \
        "latch state A high not held at the end after the 1e-08 s ramp: node A 3.3 V, B 0 V at release, A 1.649 V, B 1.651 V at the end (VDDH 3.3 V)"
} ok
test state-6 {A low not reached at release fails, even when the end is right} {
    fails {uxel::vdd_off::check_state {A low} 1e-06 [latch_run 1.501 0.0 3.0] 3.0} \
        "latch state A low not held at release after the 1e-06 s ramp: node A 1.501 V, B 1.499 V at release*"
} ok
test state-7 {a run without its latch voltages fails} {
    fails {uxel::vdd_off::check_state {A high} 1e-08 [dict create nodes {a 3.3 b 0.0}] 3.3} "*latch_set*"
} ok

# ---- The hand value ---------------------------------------------------------------------
set lsup_text [uxel::bench::read_file [extracted_netlist]]

# The netlist with the first line matching the regular expression RE changed by SUB
proc netlist_with {re sub} {
    set text $::lsup_text
    if {![regsub -line $re $text $sub text]} { error "netlist_with: no line matches '$re'" }
    return $text
}
test dev-1 {the extracted uxel_lsup_x1: its ports, its MOS devices, the latch nodes among the inner ones} -body {
    lassign [uxel::vdd_off::devices $lsup_text uxel_lsup_x1] ports devs
    set inner [uxel::vdd_off::inner_nodes $devs $ports]
    list $ports [expr {[llength $devs] >= 11}] [expr {"a" in $inner && "b" in $inner}] \
        [lsort -unique [lmap d $devs {regexp -inline {^sg13_(?:lv|hv)_(?:n|p)mos$} [dict get $d model]}]]
} -result {{IN OUT VDD VDDH VSS} 1 1 {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}}
test dev-2 {an element that is no MOS device, wire resistor or capacitor fails: the hand value would leave out its current} {
    fails {uxel::vdd_off::devices [netlist_with {^(Cw0 .*)$} "L0 IN VDD 1e-9\n\\1"] uxel_lsup_x1} \
        "*element 'L0 IN VDD 1e-9' is not handled by the hand value*"
} ok
test dev-3 {a subcircuit call that is no sg13 MOS device fails} {
    fails {uxel::vdd_off::devices [netlist_with {sg13_lv_pmos} sg13g2_inv_1] uxel_lsup_x1} "*is no sg13 MOS device*"
} ok
test dev-4 {another cell's name finds no subcircuit} {
    fails {uxel::vdd_off::devices $lsup_text uxel_lsup_x2} "*subcircuit uxel_lsup_x2 not found whole*"
} ok
test dev-5 {a parameter that does not parse fails} {
    fails {uxel::vdd_off::devices [netlist_with { l=} { l }] uxel_lsup_x1} "*parameter 'l' of X* does not parse*"
} ok
test dev-6 {a cut netlist fails} {
    fails {uxel::vdd_off::devices [netlist_with {^\.ends.*$} ""] uxel_lsup_x1} "*not found whole*"
} ok
# The reading of wire resistors runs on the rc netlist of uxel_isoand_x1: the
# up-shifters are extracted with capacitance only (signoff/pending,
# plan:rc:uxel_lsup_x1), and the reader takes any subcircuit of sg13 MOS devices.
set rc_text [uxel::bench::read_file [extracted_netlist uxel_isoand_x1]]
proc rc_with {re sub} {
    set text $::rc_text
    if {![regsub -line $re $text $sub text]} { error "rc_with: no line matches '$re'" }
    return $text
}
test dev-7 {the RC netlist: every wire resistor read with its two nodes, resistor-only nodes among the inner ones} -body {
    lassign [uxel::vdd_off::devices $rc_text uxel_isoand_x1] ports devs res
    set want [regexp -all -line {^Rw\d+ } $rc_text]
    set dev_nodes [uxel::vdd_off::inner_nodes $devs $ports]
    set all_nodes [uxel::vdd_off::inner_nodes [concat $devs $res] $ports]
    set only [lmap n $all_nodes { expr {$n in $dev_nodes ? [continue] : $n} }]
    list [expr {$want > 0 && [llength $res] == $want}] \
        [expr {[lsort -unique [lmap r $res { llength [dict get $r nodes] }]] == 2}] \
        [expr {[llength $only] > 0}] [expr {"an" in $all_nodes && "pm" in $all_nodes}]
} -result {1 1 1 1}
test dev-8 {a resistor that is not R NODE NODE VALUE fails} {
    list [fails {uxel::vdd_off::devices [rc_with {^(Rw0 \S+ \S+) (\S+)$} {\1 \2 w=1u}] uxel_isoand_x1} \
            "*resistor 'Rw0 * w=1u' is not R NODE NODE VALUE*"] \
        [fails {uxel::vdd_off::devices [rc_with {^(Rw0 \S+ \S+) (\S+)$} {\1 58k}] uxel_isoand_x1} \
            "*resistor Rw0: '58k' is not a number*"]
} {ok ok}

# A latch of four devices as the extraction writes them (a known answer for the
# cut, not a cell): pull-downs MN1 (A) and MN2 (B), cross-coupled MP1 (A) and MP2 (B)
set latch {
    {name MN1 nodes {A G1 VSS VSS} model sg13_hv_nmos params {w=1.5u l=0.45u}}
    {name MN2 nodes {B G2 VSS VSS} model sg13_hv_nmos params {w=2u l=0.45u}}
    {name MP1 nodes {VDDH B A VDDH} model sg13_hv_pmos params {w=0.3u l=0.4u}}
    {name MP2 nodes {VDDH A B VDDH} model sg13_hv_pmos params {w=0.15u l=0.4u}}
}
set state_a_high {a 3.3 b 0.0 g1 0.0 g2 0.0 vss 0.0 vddh 3.3}
set state_a_low  {a 0.0 b 3.3 g1 0.0 g2 0.0 vss 0.0 vddh 3.3}
test cut-1 {A high: A's pull-down, and both PMOS by a gate or drain on B} {
    lmap d [uxel::vdd_off::cut_devices $latch $state_a_high 3.3] { list [dict get $d name] [dict get $d sides] }
} {{MN1 {1 0 0 0}} {MP1 {1 0 1 1}} {MP2 {1 1 0 1}}}
test cut-2 {A low: B's pull-down instead} {
    lmap d [uxel::vdd_off::cut_devices $latch $state_a_low 3.3] { dict get $d name }
} {MN2 MP1 MP2}
test cut-3 {a node a hair over VDDH / 2 is high, a hair under low} {
    list [lmap d [uxel::vdd_off::cut_devices $latch [dict replace $state_a_low a 1.651] 3.3] { dict get $d name }] \
        [lmap d [uxel::vdd_off::cut_devices $latch [dict replace $state_a_low a 1.649] 3.3] { dict get $d name }]
} {{MN1 MN2} {MN2 MP1 MP2}}
test cut-4 {a node without its voltage fails} {
    fails {uxel::vdd_off::cut_devices $latch [dict remove $state_a_high g2] 3.3} "*no voltage of node g2*"
} ok
test cut-5 {the real netlist: a device is in the cut exactly when it has terminals on both sides} -body {
    lassign [uxel::vdd_off::devices $lsup_text uxel_lsup_x1] ports devs
    set v [dict create vddh 3.3 vdd 0.0 vss 0.0 in 0.0 out 0.0]
    foreach n [uxel::vdd_off::inner_nodes $devs $ports] { dict set v $n 0.0 }
    dict set v a 3.3
    set cut [lmap d [uxel::vdd_off::cut_devices $devs $v 3.3] { dict get $d name }]
    set bad {}
    foreach d $devs {
        set sides [lmap n [dict get $d nodes] { expr {[dict get $v [string tolower $n]] > 1.65} }]
        if {((1 in $sides) && (0 in $sides)) != ([dict get $d name] in $cut)} { lappend bad [dict get $d name] }
    }
    list [expr {[llength $cut] > 0}] $bad
} -result {1 {}}
test cut-6 {node voltages from a run's figures: ports from the sources and OUT's measure} -body {
    set f [dict create out_end 0.01 nodes {a 3.3 b 0.0 x2 0.0 y1 0.0}]
    lassign [uxel::vdd_off::devices $lsup_text uxel_lsup_x1] ports devs
    set v [uxel::vdd_off::node_volts uxel_lsup_x1 $ports $f 3.3]
    list [dict get $v out] [dict get $v vddh] [dict get $v vdd] [dict get $v in] [dict get $v a]
} -result {0.01 3.3 0.0 0.0 3.3}

# Wire resistors of the hand-made latch: pieces of A and of B, and a VSS strap
set wires {
    {name Rw1 nodes {A A__t1} value 15.0}
    {name Rw2 nodes {B__t1 B} value 17.0}
    {name Rw3 nodes {VSS VSS__t1} value 2.0e7}
}
set pieces {a__t1 3.3 b__t1 0.0 vss__t1 0.0}
test res-1 {wires with both ends on one side carry no cut current: A high and A low pass} {
    list [uxel::vdd_off::check_resistors $wires [dict merge $state_a_high $pieces] 3.3] \
        [uxel::vdd_off::check_resistors $wires [dict merge $state_a_low {a__t1 0.0 b__t1 3.3 vss__t1 0.0}] 3.3]
} {{} {}}
test res-2 {a wire across the cut fails, with its low end first or second} {
    list [fails {uxel::vdd_off::check_resistors $wires [dict merge $state_a_high $pieces {a__t1 1.649}] 3.3} \
            "hand value: wire resistor Rw1 spans the cut (A at 3.3 V, A__t1 at 1.649 V, VDDH 3.3 V)"] \
        [fails {uxel::vdd_off::check_resistors $wires [dict merge $state_a_high $pieces {b__t1 1.651}] 3.3} \
            "hand value: wire resistor Rw2 spans the cut (B__t1 at 1.651 V, B at 0 V, VDDH 3.3 V)"]
} {ok ok}
test res-3 {a resistor-only node without its voltage fails} {
    fails {uxel::vdd_off::check_resistors $wires [dict merge $state_a_high {a__t1 3.3 b__t1 0.0}] 3.3} "*no voltage of node vss__t1*"
} ok

# Every node of the real RC netlist of uxel_isoand_x1 at the level of its net (a
# piece NET__* at NET's): AN at VAN, A and Y opposite, VDD at 1.2 V, the rest low
proc rc_volts {van} {
    lassign [uxel::vdd_off::devices $::rc_text uxel_isoand_x1] ports devs res
    set level [dict create vdd 1.2 an $van a [expr {1.2 - $van}] y [expr {1.2 - $van}]]
    set v [dict create]
    foreach n [concat [lmap p $ports {string tolower $p}] [uxel::vdd_off::inner_nodes [concat $devs $res] $ports]] {
        set net [lindex [split [string map {__ \x01} $n] \x01] 0]
        dict set v $n [expr {[dict exists $level $net] ? [dict get $level $net] : 0.0}]
    }
    return $v
}
test res-4 {the real RC netlist in either state: no wire spans the cut, and its cut devices are MOS devices} -body {
    lassign [uxel::vdd_off::devices $rc_text uxel_isoand_x1] ports devs res
    set out {}
    foreach van {1.2 0.0} {
        set v [rc_volts $van]
        lappend out [uxel::vdd_off::check_resistors $res $v 1.2] [expr {[llength [uxel::vdd_off::cut_devices $devs $v 1.2]] > 0}]
    }
    set out
} -result {{} 1 {} 1}
test res-5 {the real RC netlist with a resistor-only piece of AN at the other level fails, naming a wire on it} -body {
    lassign [uxel::vdd_off::devices $rc_text uxel_isoand_x1] ports devs res
    set dev_nodes [uxel::vdd_off::inner_nodes $devs $ports]
    set piece [lsearch -inline -all -glob [uxel::vdd_off::inner_nodes $res $ports] an__*]
    set piece [lindex [lmap n $piece { expr {$n in $dev_nodes ? [continue] : $n} }] 0]
    set wires [lmap r $res { expr {$piece in [lmap n [dict get $r nodes] {string tolower $n}] ? [dict get $r name] : [continue]} }]
    set failed [catch {uxel::vdd_off::check_resistors $res [dict replace [rc_volts 1.2] $piece 0.0] 1.2} e]
    set name ""
    regexp {^hand value: wire resistor (\S+) spans the cut} $e -> name
    list [expr {$piece ne ""}] $failed [expr {$name in $wires}]
} -result {1 1 1}
test res-6 {the real RC netlist without the voltage of a resistor-only node fails} -body {
    lassign [uxel::vdd_off::devices $rc_text uxel_isoand_x1] ports devs res
    set dev_nodes [uxel::vdd_off::inner_nodes $devs $ports]
    set only [lmap n [uxel::vdd_off::inner_nodes $res $ports] { expr {$n in $dev_nodes ? [continue] : $n} }]
    fails {uxel::vdd_off::check_resistors $res [dict remove [rc_volts 1.2] [lindex $only 0]] 1.2} "*no voltage of node [lindex $only 0]"
} -result ok

# The printed currents of a hand deck: every source of the cut devices at VALUE
proc hand_log {cut value {drop {}} {twice {}}} {
    set L [list "Circuit: * hand" "No. of Data Rows : 1"]
    set k 0
    foreach d $cut {
        incr k
        foreach t {d g s b} {
            if {"v$k$t" ne $drop} { lappend L "i(v$k$t) = $value" }
            if {"v$k$t" eq $twice} { lappend L "i(v$k$t) = $value" }
        }
    }
    lappend L "ngspice-45 done"
    return [join $L \n]
}
set cut_high [uxel::vdd_off::cut_devices $latch $state_a_high 3.3]
test hand-1 {the sum takes each device's current into its terminals on high nodes} -body {
    # Every source reads -1 pA, so 1 pA flows into the device at each high terminal:
    # MN1 one, MP1 three, MP2 three.
    lassign [uxel::vdd_off::hand_sum [hand_log $cut_high -1e-12] $cut_high] total rows
    list [format %.3g $total] $rows
} -result {7e-12 {{MN1 sg13_hv_nmos 1.5u 0.45u 1e-12} {MP1 sg13_hv_pmos 0.3u 0.4u 3e-12} {MP2 sg13_hv_pmos 0.15u 0.4u 3e-12}}}
test hand-2 {a current missing fails} {
    fails {uxel::vdd_off::hand_sum [hand_log $cut_high -1e-12 v3g] $cut_high} "*current of v3g missing*"
} ok
test hand-3 {a current printed twice fails} {
    fails {uxel::vdd_off::hand_sum [hand_log $cut_high -1e-12 {} v2d] $cut_high} "*v2d printed twice*"
} ok
test hand-4 {a garbled current fails} {
    fails {uxel::vdd_off::hand_sum [hand_log $cut_high -1e-1x] $cut_high} "*'-1e-1x' is not a number*"
} ok
test hand-5 {an ngspice error in the hand run fails} {
    fails {uxel::vdd_off::hand_sum "Error: no such model\n[hand_log $cut_high -1e-12]" $cut_high} "*Error: no such model*"
} ok
test hand-6 {the hand deck: each device on its own four sources, the run's models, one thread} -body {
    set d [uxel::vdd_off::hand_deck $typ $cut_high $state_a_high]
    list [regexp -all -line {^V\d+[dgsb] n\d+[dgsb] 0 } $d] [regexp -line {^XD1 n1d n1g n1s n1b sg13_hv_nmos w=1\.5u l=0\.45u$} $d] \
        [regexp -line {^V1d n1d 0 3\.30+e\+00$} $d] [regexp {cornerMOShv\.lib mos_tt} $d] [regexp {set num_threads=1\nop\n} $d] \
        [regexp -all {print i\(v\d+[dgsb]\)} $d]
} -result {12 1 1 1 1 12}

# Band 0.8 to 1.25: the run and the sum agree to a fraction of a per cent when the
# cell has settled, and a factor of 2 either way lies outside
test band-1 {1.24x and 0.81x pass} {
    list [lindex [uxel::vdd_off::hand_verdict 1.24e-12 1e-12] 0] [lindex [uxel::vdd_off::hand_verdict 0.81e-12 1e-12] 0]
} {ok ok}
test band-2 {1.26x and 0.79x fail} {
    list [lindex [uxel::vdd_off::hand_verdict 1.26e-12 1e-12] 0] [lindex [uxel::vdd_off::hand_verdict 0.79e-12 1e-12] 0]
} {fail fail}
test band-3 {a factor of 2 either way fails} {
    list [uxel::vdd_off::hand_verdict 2e-12 1e-12] [uxel::vdd_off::hand_verdict 0.5e-12 1e-12]
} {{fail 2.0} {fail 0.5}}
test band-4 {a run current not above 0 fails} {
    list [uxel::vdd_off::hand_verdict 1e-12 0.0] [uxel::vdd_off::hand_verdict 1e-12 -1e-12]
} {{fail -} {fail -}}

# ---- The deck ----------------------------------------------------------------------
test deck-1 {the deck: gear, a 10 ns step cap for the whole run, the ramp, 1 ms hold, the control beside the cell} -body {
    set d [uxel::vdd_off::deck uxel_lsup_x1 $typ /x/cell.spice /kit/io.spi 1e-6 {A high} {a b}]
    list [regexp -line {^\.options method=gear abstol=1e-15$} $d] \
        [regexp -line {^\.tran 1\.0+e-08 1\.0010+e-03 0 1\.0+e-08$} $d] \
        [regexp -all -line {^VH[UK] vh[uk] 0 PWL\(0 0 1\.0+e-06 3\.3\)$} $d] \
        [regexp -line {^XU in outu vdd vhu vss uxel_lsup_x1$} $d] [regexp -line {^XK vdd vhk vss in outk sg13g2_LevelUp$} $d] \
        [regexp -all -line {^V(DD vdd|SS vss|IN in) 0 0$} $d] [regexp -line {^\.meas tran n_a FIND v\(xu\.a\) AT=1\.000990*e-03$} $d] \
        [regexp -line {^\.meas tran iu_max MAX i\(VHU\) FROM=9\.910+e-04 TO=1\.0010+e-03$} $d] [regexp -nocase {WHEN} $d]
} -result {1 1 2 1 1 3 1 1 0}
test deck-2 {the slow corner: mos_ss and VDDH 3.0 V} -body {
    set d [uxel::vdd_off::deck uxel_lsup_x1 $slow /x/cell.spice /kit/io.spi 1e-8 {A low} {}]
    list [regexp {cornerMOShv\.lib mos_ss} $d] [regexp -all {PWL\(0 0 1\.0+e-08 3\.0\)} $d]
} -result {1 2}
test deck-3 {measure names: the window's extremes of both cells, the end state, the latch at release, each inner node} {
    uxel::vdd_off::measure_names {a b}
} {iu_max iu_min vu_max vu_min ik_max ik_min vk_max vk_min iu_end vu_end a_set b_set n_a n_b}

# The elements of deck D that name a latch node
proc latch_lines {d} {
    return [regexp -all -inline -line {^[^.*\n].*\mxu\.[ab]\M.*$} $d]
}
test deck-4 {A high at the 10 ns ramp: one source, 1 uA out of b into a until 1.01 us, exactly 0 from 2.01 us} -body {
    set d [uxel::vdd_off::deck uxel_lsup_x1 $typ /x/cell.spice /kit/io.spi 1e-8 {A high} {a b}]
    list [latch_lines $d] [regexp -line {^\* latch state A high: 1e-06 A out of xu\.b into xu\.a, falling to 0 from 1\.01e-06 s to 2\.01e-06 s$} $d] \
        [regexp -line {^\.meas tran a_set FIND v\(xu\.a\) AT=2\.010+e-06$} $d] [regexp -line {^\.meas tran b_set FIND v\(xu\.b\) AT=2\.010+e-06$} $d]
} -result {{{ISET xu.b xu.a PWL(0 1.000000000e-06 1.010000000e-06 1.000000000e-06 2.010000000e-06 0)}} 1 1 1}
test deck-5 {A low at the 1 us ramp: the source turned round, exactly 0 from 3 us} -body {
    set d [uxel::vdd_off::deck uxel_lsup_x1 $slow /x/cell.spice /kit/io.spi 1e-6 {A low} {a b}]
    list [latch_lines $d] [regexp -line {^\.meas tran a_set FIND v\(xu\.a\) AT=3\.0+e-06$} $d]
} -result {{{ISET xu.a xu.b PWL(0 1.000000000e-06 2.000000000e-06 1.000000000e-06 3.000000000e-06 0)}} 1}
test deck-6 {every state and ramp: the source ends at exactly 0 more than 900 us before the window opens} -body {
    set out {}
    foreach ramp $uxel::vdd_off::ramps {
        foreach state $uxel::vdd_off::states {
            set d [uxel::vdd_off::deck uxel_lsup_x1 $typ /x/cell.spice /kit/io.spi $ramp $state {a b}]
            regexp -line {^ISET \S+ \S+ PWL\(([^)]*)\)$} $d -> points
            regexp -line {^\.meas tran iu_max MAX i\(VHU\) FROM=(\S+) } $d -> from
            lassign [lrange $points end-1 end] t v
            lappend out [expr {$v eq "0" && $from - $t > 900e-6}]
        }
    }
    set out
} -result {1 1 1 1}
test deck-7 {a state the bench does not know fails} {
    fails {uxel::vdd_off::deck uxel_lsup_x1 $typ /x/cell.spice /kit/io.spi 1e-8 {B high} {a b}} "*unknown latch state 'B high'*"
} ok

# ---- A real run: the extracted uxel_lsup_x1 at typical --------------------------------
# Both latch states at the 10 ns ramp (1 ms hold) on the build's netlist, once, as
# two ngspice runs at once. Its figures are the cell's, which these tests do not
# judge; they judge the bench.
proc real_run {} {
    global real_result rundir typ
    if {![info exists real_result]} {
        uxel::bench::set_netlist uxel_lsup_x1 [extracted_netlist]
        try {
            set real_result [uxel::vdd_off::run uxel_lsup_x1 $typ [file join $rundir real] 2 {1e-08}]
        } finally {
            uxel::bench::clear_netlists
        }
    }
    return $real_result
}
test real-1 {both states ran at the 10 ns ramp; the control draws below 1 nA; the hand value lies within its band} -body {
    set r [real_run]
    set out {}
    foreach run [dict get $r runs] {
        lassign $run state ramp f
        lappend out $state [format %g $ramp] [expr {[dict get $f control_ivddh] < 1e-9}] [dict get $f hand_verdict] [expr {[dict get $f ivddh] > 0}]
    }
    uxel::vdd_off::check_control [dict get $r runs]
    set out
} -result {{A high} 1e-08 1 ok 1 {A low} 1e-08 1 ok 1}
test real-2 {the worst figures are those of a run, named by its state and ramp} -body {
    set r [real_run]
    set named [lmap x [dict get $r runs] {lrange $x 0 1}]
    list [expr {[lrange [dict get $r ivddh] 1 2] in $named}] [expr {[lrange [dict get $r rail_dist] 1 2] in $named}]
} -result {1 1}
test real-3 {the run's current doubled leaves the hand value's band} -body {
    set f [lindex [dict get [real_run] runs] 0 2]
    lindex [uxel::vdd_off::hand_verdict [dict get $f hand] [expr {2 * [dict get $f iend]}]] 0
} -result fail
test real-4 {each state is the one set: node A on its side of VDDH / 2 at release and at the end, OUT opposite} -body {
    set out {}
    foreach run [dict get [real_run] runs] {
        lassign $run state ramp f
        set high [expr {$state eq "A high"}]
        lappend out $state [expr {([dict get $f latch_set a] > 1.65) == $high}] [expr {([dict get $f nodes a] > 1.65) == $high}] \
            [expr {([dict get $f out_end] > 1.65) != $high}]
    }
    set out
} -result {{A high} 1 1 1 {A low} 1 1 1}
test real-5 {the hand value of each state has its own cut: A's pull-downs (1.5 um) for A high, B's (2 um) for A low} -body {
    set out {}
    foreach run [dict get [real_run] runs] {
        lassign $run state ramp f
        set widths [lmap row [dict get $f hand_rows] { expr {[lindex $row 1] eq "sg13_hv_nmos" ? [lindex $row 2] : [continue]} }]
        lappend out $state [expr {[dict get $f hand] > 0}] [expr {"1.5u" in $widths}] [expr {"2u" in $widths}]
    }
    set out
} -result {{A high} 1 1 0 {A low} 1 0 1}
# The real run needs an up-shifter with an rc netlist. While none has one, the
# test is a listed miss whose figure is the number of wire resistors in the
# netlist of uxel_lsup_x1 (tests/cases/vdd_off_listed_misses.txt).
test real-6 {the real end voltages on the RC netlist: no wire spans the cut; a resistor-only piece of A moved across fails} -body {
    lassign [uxel::vdd_off::devices $lsup_text uxel_lsup_x1] ports devs res
    if {[llength $res] == 0} {
        return [uxel::listed::verdict [file join $::cases vdd_off_listed_misses.txt] real-6 0 0 \
            "the netlist of uxel_lsup_x1 holds no wire resistor"]
    }
    set f [lindex [dict get [real_run] runs] 0 2]
    set v [uxel::vdd_off::node_volts uxel_lsup_x1 $ports $f 3.3]
    set dev_nodes [uxel::vdd_off::inner_nodes $devs $ports]
    set only [lmap n [lsearch -all -inline -glob [uxel::vdd_off::inner_nodes $res $ports] a__*] { expr {$n in $dev_nodes ? [continue] : $n} }]
    set got [list [uxel::vdd_off::check_resistors $res $v 3.3] [expr {[llength $only] > 0}] \
        [fails {uxel::vdd_off::check_resistors $res [dict replace $v [lindex $only 0] 0.0] 3.3} "*wire resistor * spans the cut*"]]
    expr {$got eq {{} 1 ok} ? "ok" : $got}
} -result ok

# The real run's output, changed: the bench's parsing must refuse it
proc real_log {} {
    real_run
    return [uxel::bench::read_file [file join $::rundir real a_high_ramp1e-08s run.log]]
}
proc real_names {} {
    lassign [uxel::vdd_off::devices $::lsup_text uxel_lsup_x1] ports devs res
    return [uxel::vdd_off::measure_names [uxel::vdd_off::inner_nodes [concat $devs $res] $ports]]
}
test garbled-1 {the real output parses, every measure once} -body {
    expr {[dict size [uxel::bench::parse_measures [real_log] [real_names]]] == [llength [real_names]]}
} -result 1
test garbled-2 {a garbled current fails} -body {
    set log [real_log]
    if {![regsub -line {^(iu_max\s*=\s*)\S+} $log {\1-3.6e-O5} log]} { error "no iu_max line" }
    fails {uxel::bench::parse_measures $log [real_names]} "*measure iu_max: '-3.6e-O5' is not a number*"
} -result ok
test garbled-3 {a missing node voltage fails} -body {
    set log [real_log]
    if {![regsub -line {^n_b\s*=.*$} $log {} log]} { error "no n_b line" }
    fails {uxel::bench::parse_measures $log [real_names]} "*measure missing: n_b*"
} -result ok
test garbled-4 {a failed measure fails} -body {
    fails {uxel::bench::check_log "[real_log]\n .meas tran iu_end find i(vhu) at=1.00099e-03 failed!\n"} "*failed!*"
} -result ok

# ---- The bench's command line --------------------------------------------------------
# Runs SCRIPT (benches/vdd_off.tcl or a copy) as make bench and signoff do;
# returns {status output}.
proc vdd_off_cmd {script args} {
    set rc [catch {exec env PDK_ROOT=[uxel::bench::pdk_root] tclsh $script {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        return [list [lindex $code 2] $out]
    }
    return [list 0 $out]
}
set bench_script [file join $root benches vdd_off.tcl]
test main-1 {a missing netlist: status 1, naming it, no figure} -body {
    lassign [vdd_off_cmd $bench_script uxel_lsup_x1 -corner $typ -dir [file join $rundir m1] -netlist [file join $cases no_such.spice]] rc out
    list $rc [string match "*ERROR: *no_such.spice missing*" $out] [regexp {ivddh_na\s*=|rail_dist_frac\s*=} $out]
} -result {1 1 0}
test main-2 {an ngspice error: status 1, quoting ngspice} -body {
    set bad [file join $rundir m2 garbled.spice]
    uxel::bench::write_file $bad [netlist_with {^(Cw0 \S+ \S+) \S+$} {\1 cnomodel}]
    lassign [vdd_off_cmd $bench_script uxel_lsup_x1 -corner $typ -dir [file join $rundir m2] -netlist $bad] rc out
    list $rc [string match "*ERROR: ngspice*" $out] [regexp {ivddh_na\s*=} $out]
} -result {1 1 0}
test main-3 {a cell that is no up-shifter: status 1} -body {
    lassign [vdd_off_cmd $bench_script uxel_lsdn_x1 -corner $typ -dir [file join $rundir m3]] rc out
    list $rc [string match "*uxel_lsdn_x1 is no up-shifter*" $out]
} -result {1 1}
test main-4 {outside signoff without -corner: status 1, naming the variable} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    try {
        lassign [vdd_off_cmd $bench_script uxel_lsup_x1] rc out
    } finally {
        array set ::env $saved
    }
    list $rc [string match "*SIGNOFF_CORNER is not set*" $out]
} -result {1 1}
test main-5 {a bad option: status 2} {
    lindex [vdd_off_cmd $bench_script uxel_lsup_x1 -corner] 0
} 2


# The bench's command line around a stand-in for the runs: four runs with round
# figures, A low at the 1 us ramp the worst
proc canned_run {args} {
    set runs {}
    foreach ramp {1e-08 1e-06} {
        foreach state {{A high} {A low}} a {3.3 0.0} {
            set i [expr {$state eq "A low" && $ramp == 1e-06 ? 4e-12 : 2e-12}]
            lappend runs [list $state $ramp [dict create ivddh $i rail_dist 0.001 out_end [expr {3.3 - $a}] \
                control_ivddh 1e-12 iend $i hand $i hand_ratio 1.0 hand_verdict ok latch_set [list a $a b [expr {3.3 - $a}]] \
                nodes [list a $a b [expr {3.3 - $a}]] hand_rows [list [list X1 sg13_hv_nmos 1u 0.45u $i]]]]
        }
    }
    return [dict create runs $runs netlist {/x/cell.spice {2026-12-20 10:00:00 UTC}} \
        ivddh [uxel::vdd_off::worst $runs ivddh] rail_dist [uxel::vdd_off::worst $runs rail_dist]]
}
test main-6 {the printed table and the result file name the state of each run, the worst lines its state and ramp} -setup {
    rename ::uxel::vdd_off::run ::uxel::vdd_off::run_real
    proc ::uxel::vdd_off::run {args} { canned_run }
    set printed {}
    proc ::uxel::vdd_off::puts {args} { lappend ::printed [lindex $args end] }
} -body {
    set dir [file join $rundir m6]
    set rc [uxel::vdd_off::main [list uxel_lsup_x1 -corner $typ -dir $dir]]
    set text [join $printed \n]
    set r [uxel::bench::read_result [file join $dir vdd_off_uxel_lsup_x1.result]]
    list $rc [regexp -all -line {^\| A (high|low) \| (10 ns|1 us) \| \d} $text] \
        [regexp -line {^\| A low \| 1 us \| 0\.004 \| 3\.3000 \| 0\.0010 \| 0\.0000 \| 0\.0000 \| 0\.004 \| 1\.000 \| 0\.001 \|$} $text] \
        [regexp -line {^worst VDDH current: A low after the 1e-06 s ramp; worst rail distance: A high after the 1e-08 s ramp$} $text] \
        [regexp -line {^ivddh_na = 0\.004$} $text] \
        [lmap x [dict get $r runs] { lrange $x 0 1 }] [dict get $r ivddh] [dict get $r rail_dist] \
        [dict exists [lindex [dict get $r runs] 0 2] nodes]
} -cleanup {
    rename ::uxel::vdd_off::puts {}
    rename ::uxel::vdd_off::run {}
    rename ::uxel::vdd_off::run_real ::uxel::vdd_off::run
} -result {0 4 1 1 1 {{{A high} 1e-08} {{A low} 1e-08} {{A high} 1e-06} {{A low} 1e-06}} {4e-12 {A low} 1e-06} {0.001 {A high} 1e-08} 0}
# A copy of the benches with the fault patch applied (tests/faults), run on the
# build's netlist
test fault-1 {trap with a 1 us step cap: the kit's LevelUp draws over 1 nA and the bench fails, naming it} -body {
    set copy [file join $rundir fault]
    file delete -force $copy
    file mkdir [file join $copy cells] [file join $copy signoff]
    file copy [file join $root benches] [file join $copy benches]
    file copy [file join $root cells registry.tcl] [file join $copy cells]
    file copy [file join $root signoff uxel.limits.toml] [file join $copy signoff]
    exec patch -d $copy -p1 -i [file join $root tests faults vdd_off_trap_long_step.patch]
    lassign [vdd_off_cmd [file join $copy benches vdd_off.tcl] uxel_lsup_x1 -corner $typ -dir [file join $copy run] \
        -netlist [extracted_netlist]] rc out
    list $rc [string match "*method trap*" $out] [string match "*ERROR: the bench is not sound: control sg13g2_LevelUp draws*" $out] \
        [regexp {ivddh_na\s*=} $out]
} -result {1 1 1 0}

test fault-2 {the state source left out: the A high run comes up A low and the bench fails, naming the state} -body {
    set copy [file join $rundir fault2]
    file delete -force $copy
    file mkdir [file join $copy cells] [file join $copy signoff]
    file copy [file join $root benches] [file join $copy benches]
    file copy [file join $root cells registry.tcl] [file join $copy cells]
    file copy [file join $root signoff uxel.limits.toml] [file join $copy signoff]
    exec patch -d $copy -p1 -i [file join $root tests faults vdd_off_no_state_source.patch]
    lassign [vdd_off_cmd [file join $copy benches vdd_off.tcl] uxel_lsup_x1 -corner $typ -dir [file join $copy run] \
        -netlist [extracted_netlist]] rc out
    set r [uxel::bench::read_result [file join $copy run vdd_off_uxel_lsup_x1.result]]
    list $rc [string match "*ERROR: latch state A high not held at release after the 1e-08 s ramp: node A * V, B * V at release,*" $out] \
        [regexp {ivddh_na\s*=|rail_dist_frac\s*=} $out] [dict get $r status] [dict exists $r ivddh]
} -result {1 1 0 error 0}

cleanupTests
