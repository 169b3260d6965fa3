# ============================================================================
# char.test: characteriser, Liberty writer and make lib
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char liberty.tcl]

# The locked corners, by process
foreach c [uxel::bench::corner_names] {
    switch -- [dict get [uxel::bench::corner $c] process] {
        tt { set typ $c }
        ss { set slow $c }
    }
}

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
proc extracted_netlist {cell} {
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
set rundir [file join $root build tests runs char]
file delete -force $rundir

# Runs a command line; returns {status output}.
proc run_cmd {args} {
    set rc [catch {exec env PDK_ROOT=[uxel::bench::pdk_root] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        return [list [lindex $code 2] $out]
    }
    return [list 0 $out]
}
proc char_cmd {args} { return [run_cmd tclsh [file join $::root char char.tcl] {*}$args] }
proc liberty_cmd {args} { return [run_cmd tclsh [file join $::root char liberty.tcl] {*}$args] }

# The registry with extra entries for the length of SCRIPT
proc with_cells {entries script} {
    set saved $uxel::registry::cells
    dict for {name entry} $entries { dict set uxel::registry::cells $name $entry }
    try {
        return [uplevel 1 $script]
    } finally {
        set uxel::registry::cells $saved
    }
}
proc two_input_cell {function} {
    return [dict create nokit_x1 [dict create role isolation ports {A B Y VDD VSS} inputs {A B} outputs {Y} \
        supplies {VDD VSS} rails {A VDD B VDD Y VDD} edges {K K} functions [list Y $function]]]
}

# The next double below X
proc below {x} {
    binary scan [binary format d $x] w bits
    binary scan [binary format w [expr {$bits - 1}]] d y
    return $y
}

# ---- Arcs from the registry ------------------------------------------------
test arcs-1 {the down-shifter: IN to OUT, positive unate, no side pin} {
    uxel::char::arcs uxel_lsdn_x1
} {{pin IN out OUT sense positive_unate sides {{}}}}
test arcs-2 {the isolation cell: A with ISO low, ISO with A high} {
    uxel::char::arcs uxel_isoand_x1
} {{pin A out Y sense positive_unate sides {{ISO 0}}} {pin ISO out Y sense negative_unate sides {{A 1}}}}
test arcs-3 {a NAND: both arcs negative unate, each with the other input high} -body {
    with_cells [two_input_cell {!(A & B)}] { uxel::char::arcs nokit_x1 }
} -result {{pin A out Y sense negative_unate sides {{B 1}}} {pin B out Y sense negative_unate sides {{A 1}}}}
test arcs-4 {an OR: each input with the other low} -body {
    with_cells [two_input_cell {A | B}] { uxel::char::arcs nokit_x1 }
} -result {{pin A out Y sense positive_unate sides {{B 0}}} {pin B out Y sense positive_unate sides {{A 0}}}}
test arcs-5 {A ^ B is not unate and fails} -body {
    with_cells [two_input_cell {A ^ B}] { fails {uxel::char::arcs nokit_x1} "*nokit_x1: Y is not unate in A*" }
} -result ok
test arcs-6 {an unknown cell fails} {
    fails {uxel::char::arcs uxel_nokit_x1} "*'uxel_nokit_x1' is not in cells/registry.tcl*"
} ok
test arcs-7 {input vectors in counting order, the first pin the most significant} {
    uxel::char::vectors {A ISO}
} {{A 0 ISO 0} {A 0 ISO 1} {A 1 ISO 0} {A 1 ISO 1}}
test arcs-8 {Liberty conditions of a state} {
    list [uxel::char::when {A 1 ISO 0}] [uxel::char::when {IN 0}] [uxel::char::when {}]
} {A&!ISO !IN {}}

# ---- The worst of several --------------------------------------------------
test worst-1 {the largest first, last, in the middle} {
    list [uxel::char::worst {3 1 2}] [uxel::char::worst {1 2 3}] [uxel::char::worst {1 3 2}]
} {0 2 1}
test worst-2 {ties: the first of the largest} {
    list [uxel::char::worst {2 3 3}] [uxel::char::worst {3 3}] [uxel::char::worst {0.5}]
} {1 0 0}
test worst-3 {negative delays: the least negative is the largest} {
    list [uxel::char::worst {-0.5 -0.2}] [uxel::char::worst {-0.2 -0.5}]
} {1 0}
test worst-4 {nothing to pick from fails} {
    fails {uxel::char::worst {}} "*no value to pick the worst from*"
} ok

# ---- The slowest side state per point --------------------------------------
# Two side states over one slew and two loads whose delays cross: the first
# (runs 0 and 1) is faster at the small load and slower at the large one for a
# rising output, the other way round for a falling one. Slews and energies tell
# the side states apart.
set side_figs [dict create \
    0 {rise_delay 0.10 rise_slew 1.0 rise_energy 10.0 fall_delay 0.40 fall_slew 4.0 fall_energy 40.0} \
    1 {rise_delay 0.30 rise_slew 3.0 rise_energy 30.0 fall_delay 0.20 fall_slew 2.0 fall_energy 20.0} \
    2 {rise_delay 0.20 rise_slew 2.0 rise_energy 20.0 fall_delay 0.30 fall_slew 3.0 fall_energy 30.0} \
    3 {rise_delay 0.25 rise_slew 2.5 rise_energy 25.0 fall_delay 0.35 fall_slew 3.5 fall_energy 35.0}]
set side_expected {rise_delay {{0.20 0.30}} rise_slew {{2.0 3.0}} rise_energy {{20.0 30.0}} fall_delay {{0.40 0.35}} fall_slew {{4.0 3.5}} fall_energy {{40.0 35.0}}}
proc side_tables {order} {
    set t [uxel::char::tables {} {0.1} {0.01 0.1} $::side_figs $order]
    set out {}
    foreach k {rise_delay rise_slew rise_energy fall_delay fall_slew fall_energy} { lappend out $k [dict get $t $k] }
    return $out
}
test sides-1 {each point and edge takes the slower side state, with its slew and energy} {
    side_tables {{0 1} {2 3}}
} $side_expected
test sides-2 {the same with the side states in the other order} {
    side_tables {{2 3} {0 1}}
} $side_expected
test sides-3 {a tie keeps the first side state} {
    set figs $side_figs
    dict set figs 2 rise_delay 0.10
    dict set figs 2 rise_slew 9.0
    lindex [dict get [uxel::char::tables {} {0.1} {0.01 0.1} $figs {{0 1} {2 3}}] rise_slew] 0 0
} 1.0

test sides-4 {the side state taken at each point is recorded, in both orders} {
    set out {}
    foreach order {{{0 1} {2 3}} {{2 3} {0 1}}} {
        set t [uxel::char::tables {} {0.1} {0.01 0.1} $::side_figs $order]
        lappend out [dict get $t rise_side] [dict get $t fall_side]
    }
    set out
} {{{1 0}} {{0 1}} {{0 1}} {{1 0}}}
test sides-5 {split_runs moves side states and half periods out of the tables} {
    set halves {0 1e-9 1 2e-9 2 3e-9 3 4e-9}
    set figs [dict map {k f} $::side_figs { dict set f half [dict get $halves $k] }]
    lassign [uxel::char::split_runs [uxel::char::tables {} {0.1} {0.01 0.1} $figs {{0 1} {2 3}}]] t origin
    list [lsort [dict keys $t]] [dict get $origin rise_half] [dict get $origin fall_half]
} {{fall_delay fall_energy fall_slew rise_delay rise_energy rise_slew} {{3e-9 2e-9}} {{1e-9 4e-9}}}

# ---- Monotonic tables ------------------------------------------------------
test mono-1 {equal neighbours pass} {
    uxel::char::check_monotonic x {{0.1 0.1 0.2} {0.3 0.3 0.3}} {0.001 0.01 0.1}
} {}
test mono-2 {a fall by the smallest step fails, naming the row and the loads} {
    fails {uxel::char::check_monotonic "lsdn rise_delay" [list {0.1 0.2 0.3} [list 0.1 0.3 [below 0.3]]] {0.001 0.01 0.1}} \
        "lsdn rise_delay falls with load at slew row 1: 0.3 ns at 0.01 pF, 0.29999999999999993 ns at 0.1 pF"
} ok
test mono-3 {a fall at the first load pair fails} {
    fails {uxel::char::check_monotonic x {{0.2 0.1 0.3}} {0.001 0.01 0.1}} "*row 0: 0.2 ns at 0.001 pF, 0.1 ns at 0.01 pF"
} ok
test mono-4 {negative delays that rise with load pass} {
    uxel::char::check_monotonic x {{-0.7 -0.6 -0.5}} {0.001 0.01 0.1}
} {}

# ---- Settled outputs -------------------------------------------------------
# settle_tol is 1 % of the rail: 12 mV at 1.2 V
set tol [expr {$uxel::char::settle_tol * 1.2}]
test settle-1 {the output 1 ppm inside the band after either edge is settled, past it not} {
    set in [expr {$tol * (1 - 1e-6)}]
    set out [expr {$tol * (1 + 1e-6)}]
    list [uxel::char::settled positive_unate 1.2 [expr {1.2 - $in}] $in] \
        [uxel::char::settled positive_unate 1.2 [expr {1.2 - $out}] 0.0] \
        [uxel::char::settled positive_unate 1.2 1.2 $out]
} {1 0 0}
test settle-2 {the same for a negative unate arc} {
    set in [expr {$tol * (1 - 1e-6)}]
    set out [expr {$tol * (1 + 1e-6)}]
    list [uxel::char::settled negative_unate 1.2 $in [expr {1.2 - $in}]] \
        [uxel::char::settled negative_unate 1.2 $out 1.2] \
        [uxel::char::settled negative_unate 1.2 0.0 [expr {1.2 - $out}]]
} {1 0 0}
test settle-3 {an output past its rail by more than the band has not settled} {
    set out [expr {$tol * (1 + 1e-6)}]
    list [uxel::char::settled positive_unate 1.2 [expr {1.2 + $out}] 0.0] \
        [uxel::char::settled positive_unate 1.2 1.2 [expr {-$out}]] \
        [uxel::char::settled negative_unate 1.2 0.0 [expr {1.2 + $out}]]
} {0 0 0}

# ---- Half periods ----------------------------------------------------------
# The ramp (slew / 0.6), 0.3 ns, and 1.5 times the settling time at the load, a
# line through the probe's two loads, never below the one at the smallest load
test half-1 {at the probe's loads and between them} {
    lmap c {0.001 0.1505 0.3} { format %.4f [expr {[uxel::char::half_period {1e-9 3e-9} 0.6 $c] * 1e9}] }
} {2.8000 4.3000 5.8000}
test half-2 {a settling time that falls with load keeps the smallest load's} {
    lmap c {0.001 0.3} { format %.4f [expr {[uxel::char::half_period {3e-9 1e-9} 0.6 $c] * 1e9}] }
} {5.8000 5.8000}

# ---- Bends -----------------------------------------------------------------
# On the axis {0 1 2} with values {y0 y0 y0+d} the parabola lies d/8 from the
# line at both midpoints; the first interval's line is y0, the second's y0+d/2.
# Tolerances: bend_abs_ns 0.002 ns and bend_rel 5 %.
proc bend_row {y0 err} { return [list $y0 $y0 [expr {$y0 + 8.0 * $err}]] }
proc bend_xs {row} { lsort -real [lmap b [uxel::char::bends {0 1 2} $row] { lindex $b 1 }] }
test bend-1 {past both tolerances: a point at each midpoint} {
    bend_xs [bend_row 0.0 [expr {0.002 * (1 + 1e-6)}]]
} {0.5 1.5}
test bend-2 {just under the absolute tolerance (the relative one passed): no point} {
    bend_xs [bend_row 0.0 [expr {0.002 * (1 - 1e-6)}]]
} {}
test bend-3 {just past the relative tolerance at the first interval only} {
    bend_xs [bend_row 1.0 [expr {0.05 * (1 + 1e-6)}]]
} {0.5}
test bend-4 {just under the relative tolerance (the absolute one passed): no point} {
    bend_xs [bend_row 1.0 [expr {0.05 * (1 - 1e-6)}]]
} {}
test bend-5 {a straight table has no bend} {
    bend_xs {0.1 0.4 0.7}
} {}
test bend-6 {the error is reported, the largest first} {
    lmap b [uxel::char::bends {0 1 2} [bend_row 0.0 0.01]] { format %.6f [lindex $b 0] }
} {0.010000 0.010000}

# Rows on the axis 0 to 6, each flat and then rising from point P with slope S:
# only the interval from P to P+1 bends, by S / 8.
proc kink_row {p slope} {
    lmap x {0 1 2 3 4 5 6} { expr {$x > $p ? $slope * ($x - $p) : 0.0} }
}
set axis7 {0 1 2 3 4 5 6}
test added-1 {at most bend_max points an axis: the two largest bends, largest first in the rows} {
    uxel::char::added_points [list [list [kink_row 2 0.4] [kink_row 3 0.3] [kink_row 4 0.2]]] $axis7 load
} {2.5 3.5}
test added-2 {the same, largest last in the rows} {
    uxel::char::added_points [list [list [kink_row 2 0.2] [kink_row 3 0.3] [kink_row 4 0.4]]] $axis7 load
} {3.5 4.5}
test added-3 {one point bent in two tables counts its larger error once} {
    uxel::char::added_points [list [list [kink_row 2 0.1]] [list [kink_row 2 0.5]] [list [kink_row 3 0.3] [kink_row 4 0.2]]] $axis7 load
} {2.5 3.5}
test added-4 {the same, the larger error first} {
    uxel::char::added_points [list [list [kink_row 2 0.5]] [list [kink_row 2 0.1]] [list [kink_row 3 0.3] [kink_row 4 0.2]]] $axis7 load
} {2.5 3.5}
test added-5 {along the slews the tables are read by column} {
    set t [uxel::char::transpose [lrepeat 7 [kink_row 4 0.3]]]
    list [uxel::char::added_points [list $t] $axis7 slew] [uxel::char::added_points [list $t] $axis7 load]
} {4.5 {}}
test added-6 {straight tables add nothing} {
    uxel::char::added_points [list [list {0.1 0.2 0.3 0.4 0.5 0.6 0.7}]] $axis7 load
} {}

# ---- Figures of one run ----------------------------------------------------
# The down-shifter at typical: VDD 1.2 V, the input swings 3.3 V. A run of half
# period 2 ns and slew 0.6 ns (ramp 1 ns) whose supply draws 1 pJ on the first
# edge and 0.5 pJ on the second beyond leakage: 10 uW before the input's rising
# 50 % point, 20 uW after it.
proc lsdn_run {} {
    return [dict create pin IN out OUT sense positive_unate side {} slew 0.6 load 0.01 half 2e-9]
}
proc lsdn_measures {} {
    set low 10e-6
    set high 20e-6
    set qa [expr {-(1e-12 + $low * 0.5e-9 + $high * 1.5e-9) / 1.2}]
    set qb [expr {-(0.5e-12 + $high * 0.5e-9 + $low * 1.5e-9) / 1.2}]
    return [dict create da 1e-10 sa 2e-10 va 1.2 qa_in -3.3e-15 qa_vdd $qa db 3e-10 sb 4e-10 vb 0.0 qb_in 3.2e-15 qb_vdd $qb]
}
test fig-1 {delays and slews in ns, energies less leakage in pJ, input charge as measured} {
    set f [uxel::char::figures uxel_lsdn_x1 $typ [lsdn_run] [lsdn_measures] {10e-6 20e-6}]
    lmap k {rise_delay rise_slew fall_delay fall_slew rise_energy fall_energy in_rise_charge in_fall_charge} {
        format %.6g [dict get $f $k]
    }
} {0.1 0.2 0.3 0.4 1 0.5 -3.3e-15 3.2e-15}
test fig-2 {a negative unate arc: the first edge is the output's fall} {
    set run [dict replace [lsdn_run] sense negative_unate]
    set f [uxel::char::figures uxel_lsdn_x1 $typ $run [lsdn_measures] {10e-6 20e-6}]
    lmap k {fall_delay rise_delay fall_energy rise_energy} { format %.6g [dict get $f $k] }
} {0.1 0.3 1 0.5}

# Leakage measures of the down-shifter: 10 nA from VDD with IN low, 20 nA with IN
# high, and 1 uA into IN from its 3.3 V source.
set lsdn_leak {lk0_vdd -1e-08 lk0_in_in 0.0 lk1_vdd -2e-08 lk1_in_in -1e-06}
test leak-1 {the power of each state: supplies and input sources} {
    dict map {k v} [uxel::char::leakage uxel_lsdn_x1 $typ $lsdn_leak] { format %.6g $v }
} {!IN 1.2e-08 IN 3.324e-06}
test leak-2 {the supplies alone} {
    dict map {k v} [uxel::char::leakage uxel_lsdn_x1 $typ $lsdn_leak 0] { format %.6g $v }
} {!IN 1.2e-08 IN 2.4e-08}
test leak-3 {a state's measure missing fails} {
    fails {uxel::char::leakage uxel_lsdn_x1 $typ {lk0_vdd -1e-08 lk0_in_in 0.0}} "*lk1_vdd*"
} ok

# ---- ngspice output --------------------------------------------------------
# A real grid log, cut to run 0 and the two leakage points
set grid_log [uxel::bench::read_file [file join $cases char_grid_lsdn.txt]]
set grid_names {m0_da m0_sa m0_va m0_qa_in m0_qa_vdd m0_db m0_sb m0_vb m0_qb_in m0_qb_vdd lk0_vdd lk0_in_in lk1_vdd lk1_in_in}
proc grid_log_with {from to} {
    set i [string first $from $::grid_log]
    if {$i < 0} { error "grid_log_with: no '$from'" }
    return [string replace $::grid_log $i [expr {$i + [string length $from] - 1}] $to]
}
test log-1 {the recorded output gives every measure} {
    set m [uxel::char::measures $grid_log $grid_names 1]
    list [dict size $m] [dict get $m m0_da] [dict get $m m0_vb] [dict get $m lk1_in_in]
} {14 4.75498e-11 -1.108911e-7 2.775558e-17}
# The two lines ngspice-45 printed for m0_da of the down-shifter's probe deck
# with its target level moved to 5 V, out of the output's reach
set failed_lines "Error: measure  m0_da  trig(TARG) : out of interval\n meas tran m0_da trig v(in) val=1.65 rise=1 targ v(out) val=5.0 rise=1 failed!"
test log-2 {a failed measure fails, quoting ngspice} {
    set text [grid_log_with "m0_da               =  4.754980e-11 targ=  2.630498e-10 trig=  2.155000e-10" $failed_lines]
    fails {uxel::char::measures $text $grid_names 1} "*Error: measure  m0_da  trig(TARG) : out of interval*"
} ok
test log-3 {a measure that does not come fails, naming it} {
    set text [grid_log_with "m0_sb               =  4.038418e-11 targ=  2.676803e-09 trig=  2.636419e-09\n" ""]
    fails {uxel::char::measures $text $grid_names 1} "*measure missing: m0_sb*"
} ok
test log-4 {an error line fails} {
    set text [grid_log_with "Initial Transient Solution" "Error: unknown subckt: xdut in out vdd vss uxel_lsdn_x1\nInitial Transient Solution"]
    fails {uxel::char::measures $text $grid_names 1} "*Error: unknown subckt*"
} ok
test log-5 {a nan value fails} {
    set text [grid_log_with "m0_va               =  1.200000e+00" "m0_va               =  nan"]
    fails {uxel::char::measures $text $grid_names 1} "*measure m0_va: 'nan' is not a number*"
} ok
test log-6 {an output cut before the data rows fails} {
    set text [string range $grid_log 0 [string first "No. of Data Rows" $grid_log]-1]
    fails {uxel::char::measures $text $grid_names 1} "*no transient data rows*"
} ok
test log-7 {a leakage value not printed fails} {
    set text [grid_log_with "lk1_vdd = -1.93714e-11\n" ""]
    fails {uxel::char::measures $text $grid_names 1} "*measure missing: lk1_vdd*"
} ok

# ---- A stand-in for ngspice ------------------------------------------------
# It answers the characteriser's decks from made-up figures, so that whole runs
# take milliseconds: delays and slews (ns) as expressions of the run's slew s (ns)
# and load c (pF), the probe's settling times (ns) after each edge, the energy (J)
# of each output edge beyond leakage, the input capacitance (F), and the leakage
# (A) of every supply and input source. UNSETTLE holds {deck pattern, run,
# output at the end of the first half as a fraction of its rail} triples; names
# in DROP are left out, those in GARBLE printed as given.
set fake_defaults {
    rise_delay  {0.05 + 2.0*$c + 0.1*$s}
    fall_delay  {0.04 + 1.5*$c + 0.1*$s}
    rise_slew   {0.02 + 4.0*$c + 0.3*$s}
    fall_slew   {0.02 + 3.0*$c + 0.3*$s}
    settle_a    {0.1 + 5.0*$c}
    settle_b    {0.1 + 5.0*$c}
    rise_energy 3e-14
    fall_energy 2e-14
    cin         2e-15
    ileak       1e-11
    iin         0
    unsettle    {}
    drop        {}
    garble      {}
}
proc fake_value {what s c} { return [expr [dict get $::fake $what]] }

proc fake_ngspice {dir name deck} {
    global fake fake_calls
    lappend fake_calls $name
    uxel::bench::write_file [file join $dir $name.cir] $deck
    set supply [dict create]
    foreach line [split $deck \n] {
        if {[regexp {^v(\S+) \S+ 0 (\S+)$} $line -> s v] && $s ne "vss"} { dict set supply $s $v }
    }
    set param [dict create]
    set run [dict create]
    set out {}
    foreach line [split $deck \n] {
        if {[regexp {^alterparam (\w+)=(\S+)$} $line -> k v]} {
            dict set param $k $v
        } elseif {[regexp {^tran } $line]} {
            lappend out [list text "No. of Data Rows : 100"]
            set run [dict create]
        } elseif {$line eq "op"} {
            lappend out [list text "No. of Data Rows : 1"]
        } elseif {[regexp {^print (lk\d+_(in_)?\w+)$} $line -> m in]} {
            lappend out [list value $m [expr {$in ne "" ? -[dict get $fake iin] : -[dict get $fake ileak]}]]
        } elseif {[regexp {^meas tran (m(\d+)_(\w+)) (.*)$} $line -> m k kind rest]} {
            set s [expr {[dict get $param slew] * 1e9}]
            set c [expr {[dict get $param cload] * 1e12}]
            set half [dict get $param half]
            set tag [string index $kind 1]
            switch -regexp -matchvar mv -- $kind {
                {^d[ab]$} {
                    regexp {trig v\(\S+\) val=(\S+)(?: td=\S+)? \w+=1 targ v\(\S+\) val=(\S+)(?: td=\S+)? (\w+)=1} $rest -> vi vo edge
                    dict set run vin [expr {2 * $vi}]
                    dict set run vo [expr {2 * $vo}]
                    dict set run $tag $edge
                    set v [expr {[fake_value ${edge}_delay $s $c] * 1e-9}]
                }
                {^s[ab]$} { set v [expr {[fake_value [dict get $run $tag]_slew $s $c] * 1e-9}] }
                {^v[ab]$} {
                    set vo [dict get $run vo]
                    set v [expr {[dict get $run $tag] eq "rise" ? $vo : 0.0}]
                    foreach {pattern key frac} [dict get $fake unsettle] {
                        if {$tag eq "a" && $key == $k && [string match $pattern $name]} { set v [expr {$frac * $vo}] }
                    }
                }
                {^q[ab]_in$} {
                    set v [expr {($tag eq "a" ? -1 : 1) * [dict get $fake cin] * [dict get $run vin]}]
                }
                {^q[ab]_(\w+)$} {
                    set volts [dict get $supply [lindex $mv 1]]
                    set e [dict get $fake [dict get $run $tag]_energy]
                    set v [expr {-$e / ([dict size $supply] * $volts) - [dict get $fake ileak] * $half}]
                }
                {^t[ab]$} {
                    regexp {from=(\S+)} $rest -> from
                    set v [expr {$from + [dict get $param slew] / 1.2 + [fake_value settle_$tag $s $c] * 1e-9}]
                }
                default { error "fake ngspice: no answer for $m" }
            }
            lappend out [list value $m $v]
        }
    }
    set text {}
    foreach item $out {
        lassign $item kind m v
        if {$kind eq "text"} { lappend text $m; continue }
        if {$m in [dict get $fake drop]} { continue }
        if {[dict exists $fake garble $m]} { set v [dict get $fake garble $m] } else { set v [format %.9e $v] }
        lappend text "$m = $v"
    }
    return "[join $text \n]\nngspice-45 done\n"
}

# SCRIPT with the stand-in in place of ngspice and the model's defaults changed
# by MODEL
proc with_fake {model script} {
    global fake fake_calls
    set fake [dict merge $::fake_defaults $model]
    set fake_calls {}
    rename ::uxel::bench::run_ngspice ::uxel::bench::run_ngspice_real
    proc ::uxel::bench::run_ngspice {dir name deck} { fake_ngspice $dir $name $deck }
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::uxel::bench::run_ngspice {}
        rename ::uxel::bench::run_ngspice_real ::uxel::bench::run_ngspice
        uxel::bench::clear_netlists
    }
}
proc fake_dir {} { return [file join $::rundir fake [incr ::fake_count]] }
set fake_count 0
proc fake_char {cell corner model} {
    with_fake $model { uxel::char::characterise $cell $corner [fake_dir] /nokit/fake.spice }
}

# char.tcl's command line in this process, with the stand-in; returns {status
# output}
set fake_netlist [file join $rundir fake.spice]
uxel::bench::write_file $fake_netlist "* placeholder: the stand-in for ngspice reads no netlist\n"
proc fake_main {model cell corner dir} {
    set ::main_out {}
    proc ::uxel::char::puts {args} { lappend ::main_out [lindex $args end] }
    try {
        set rc [with_fake $model { uxel::char::main [list $cell $corner -dir $dir -netlist $::fake_netlist] }]
    } finally {
        rename ::uxel::char::puts {}
    }
    return [list $rc [join $::main_out \n]]
}

# The largest gap between TABLE and an expression of s and c over the axes
proc gap {table slews loads expression} {
    set gap 0.0
    foreach row $table s $slews {
        foreach v $row c $loads { set gap [expr {max($gap, abs($v - [expr $expression]))}] }
    }
    return $gap
}
proc arc_of {r pin} {
    foreach a [dict get $r arcs] { if {[dict get $a pin] eq $pin} { return $a } }
    error "no arc of $pin"
}

# ---- Whole runs on the stand-in --------------------------------------------
test fake-1 {the down-shifter: the kit's grid, figures as modelled, one probe and one grid deck} -body {
    set r [fake_char uxel_lsdn_x1 $typ {}]
    set a [arc_of $r IN]
    set s [dict get $a slews]
    set l [dict get $a loads]
    set t [dict get $a tables]
    list $fake_calls [llength $s] [llength $l] [dict get $r runs] \
        [expr {[gap [dict get $t rise_delay] $s $l {0.05 + 2.0*$c + 0.1*$s}] < 1e-8}] \
        [expr {[gap [dict get $t fall_slew] $s $l {0.02 + 3.0*$c + 0.3*$s}] < 1e-8}] \
        [expr {[gap [dict get $t rise_energy] $s $l {0.03 - $c * 1.44}] < 1e-9}] \
        [expr {[gap [dict get $t fall_energy] $s $l {0.02}] < 1e-9}] \
        [dict map {k v} [dict get $r pins IN] { format %.6g $v }] \
        [dict map {k v} [dict get $r leakage] { format %.6g $v }]
} -result {{probe grid_0} 7 7 49 1 1 1 1 {rise_capacitance 0.002 fall_capacitance 0.002} {!IN 1.2e-11 IN 1.2e-11}}
test fake-2 {the isolation cell: two arcs, capacitance and leakage of every pin and state} -body {
    set r [fake_char uxel_isoand_x1 $typ {}]
    set a [arc_of $r ISO]
    set s [dict get $a slews]
    set l [dict get $a loads]
    list [lmap a [dict get $r arcs] { list [dict get $a pin] [dict get $a sense] [llength [dict get $a slews]] }] \
        [dict keys [dict get $r pins]] [dict keys [dict get $r leakage]] \
        [expr {[gap [dict get $a tables fall_energy] $s $l {0.02}] < 1e-9}] \
        [expr {[gap [dict get $a tables rise_energy] $s $l {0.03 - $c * 1.44}] < 1e-9}] \
        [expr {[gap [dict get $a tables fall_delay] $s $l {0.04 + 1.5*$c + 0.1*$s}] < 1e-8}]
} -result {{{A positive_unate 7} {ISO negative_unate 7}} {A ISO} {!A&!ISO !A&ISO A&!ISO A&ISO} 1 1 1}
test fake-3 {the up-shifter: energy over both supplies, the load's C V^2 at VDDH} -body {
    set r [fake_char uxel_lsup_x1 $typ {}]
    set a [arc_of $r IN]
    expr {[gap [dict get $a tables rise_energy] [dict get $a slews] [dict get $a loads] {0.03 - $c * 3.3 * 3.3}] < 1e-9}
} -result 1

# Energies are the supplies' alone: a large leakage into the input at 3.3 V must
# not be taken off them.
test fake-4 {input leakage stays out of the energies} -body {
    set r [fake_char uxel_lsdn_x1 $typ {ileak 1e-6 iin 1e-6}]
    set a [arc_of $r IN]
    list [expr {[gap [dict get $a tables rise_energy] [dict get $a slews] [dict get $a loads] {0.03 - $c * 1.44}] < 1e-9}] \
        [expr {[gap [dict get $a tables fall_energy] [dict get $a slews] [dict get $a loads] {0.02}] < 1e-9}] \
        [dict map {k v} [dict get $r leakage] { format %.6g $v }]
} -result {1 1 {!IN 1.2e-06 IN 4.5e-06}}

# Run 5 has not settled after grid_0: it runs again with twice the half period,
# and its leakage is taken over that longer run.
test fake-5 {a run that settles on its second pass: its own half period in the energy} -body {
    set r [fake_char uxel_lsdn_x1 $typ {ileak 1e-6 unsettle {grid_0 5 0.5}}]
    set a [arc_of $r IN]
    list $fake_calls [expr {[gap [dict get $a tables rise_energy] [dict get $a slews] [dict get $a loads] {0.03 - $c * 1.44}] < 1e-9}] \
        [expr {[gap [dict get $a tables rise_delay] [dict get $a slews] [dict get $a loads] {0.05 + 2.0*$c + 0.1*$s}] < 1e-8}]
} -result {{probe grid_0 grid_1} 1 1}
test fake-6 {an output 1 ppm inside 1 % of its rail has settled, 1 ppm past it runs again} -body {
    fake_char uxel_lsdn_x1 $typ [list unsettle [list grid_0 3 [expr {0.99 * (1 + 1e-6)}]]]
    set inside $fake_calls
    fake_char uxel_lsdn_x1 $typ [list unsettle [list grid_0 3 [expr {0.99 * (1 - 1e-6)}]]]
    list $inside $fake_calls
} -result {{probe grid_0} {probe grid_0 grid_1}}
test fake-7 {an output 2 % past its rail runs again} -body {
    fake_char uxel_lsdn_x1 $typ {unsettle {grid_0 3 1.02}}
    set fake_calls
} -result {probe grid_0 grid_1}
test fake-8 {an output that never settles fails after three longer runs, naming the run} -body {
    list [fails {fake_char uxel_lsdn_x1 $typ {unsettle {grid_* 7 0.5}}} "*not settled after 3 longer runs (runs 7)*"] $fake_calls
} -result {ok {probe grid_0 grid_1 grid_2 grid_3}}

# The half period of the grid's first run (slew 0.0186 ns, ramp 0.031 ns) from the
# probe's settling times after the first and the second edge, both orders
proc first_half {model} {
    fake_char uxel_lsdn_x1 $::typ $model
    set deck [uxel::bench::read_file [file join $::rundir fake $::fake_count grid_0.cir]]
    regexp -line {^alterparam half=(\S+)$} $deck -> half
    return [format %.4f [expr {$half * 1e9}]]
}
test fake-9 {the probe takes the longer settling time: after the first edge} {
    first_half {settle_a 2.0 settle_b 0.5}
} 3.3310
test fake-10 {the probe takes the longer settling time: after the second edge} {
    first_half {settle_a 0.5 settle_b 2.0}
} 3.3310

test fake-11 {a measure that does not come fails, naming it and the log} -body {
    fails {fake_char uxel_lsdn_x1 $typ {drop m10_db}} "*grid_0.log: measure missing: m10_db"
} -result ok
test fake-12 {a nan measure fails} -body {
    fails {fake_char uxel_lsdn_x1 $typ {garble {m3_sa nan}}} "*grid_0.log: measure m3_sa: 'nan' is not a number"
} -result ok
test fake-13 {a probe measure that does not come fails} -body {
    fails {fake_char uxel_lsdn_x1 $typ {drop m1_tb}} "*probe.log: measure missing: m1_tb"
} -result ok

# Delays that turn upwards at a slew of 0.5 ns bend along the slews at the
# smallest load: two points are added (0.4851 and 0.9519 ns), run in a second
# deck, and the tables take them in order.
test fake-14 {points added where a table bends} -body {
    set delay {0.05 + 2.0*$c + 0.1*$s + ($s > 0.5 ? 0.5*($s - 0.5) : 0)}
    set r [fake_char uxel_lsdn_x1 $typ [list rise_delay $delay]]
    set a [arc_of $r IN]
    set s [dict get $a slews]
    set l [dict get $a loads]
    list $fake_calls $s [llength $l] [dict get $r runs] [expr {[gap [dict get $a tables rise_delay] $s $l $delay] < 1e-8}] \
        [llength [dict get $a tables fall_energy]]
} -result {{probe grid_0 bends_0} {0.0186 0.0966 0.174 0.3294 0.4851 0.6408 0.9519 1.263 2.5074} 7 63 1 9}

# ---- The command line on the stand-in --------------------------------------
test main-1 {a run writes CELL.char: cell, corner, status and run} -body {
    set dir [file join $rundir main1]
    lassign [fake_main {} uxel_lsdn_x1 $typ $dir] rc out
    set r [uxel::bench::read_result [file join $dir uxel_lsdn_x1.char]]
    list $rc [string match "char uxel_lsdn_x1 $typ: 49 runs, * s" $out] [dict get $r cell] [dict get $r corner] \
        [dict get $r status] [dict get $r run command]
} -result [list 0 1 uxel_lsdn_x1 $typ ok "tclsh char/char.tcl uxel_lsdn_x1 $typ -dir $rundir/main1 -netlist $rundir/fake.spice"]
test main-2 {delays that fall with load: status 1 naming the table, an earlier CELL.char removed} -body {
    set dir [file join $rundir main2]
    uxel::bench::write_file [file join $dir uxel_lsdn_x1.char] "status ok\n"
    lassign [fake_main {rise_delay {0.05 + 2.0*$c + 0.1*$s - ($c > 0.15 ? 0.25 : 0)}} uxel_lsdn_x1 $typ $dir] rc out
    list $rc [string match "ERROR: uxel_lsdn_x1 $typ IN->OUT rise_delay falls with load at slew row 0: *" $out] \
        [string match "*char uxel_lsdn_x1 $typ: FAILED" $out] [file exists [file join $dir uxel_lsdn_x1.char]]
} -result {1 1 1 0}
test main-3 {slews that fall with load by 0.1 ps: status 1} -body {
    set dir [file join $rundir main3]
    lassign [fake_main {fall_slew {0.02 + 3.0*$c + 0.3*$s - ($c > 0.2 ? 0.0001 + 3.0*($c - 0.18) : 0)}} uxel_lsdn_x1 $typ $dir] rc out
    list $rc [string match "*IN->OUT fall_slew falls with load*" $out] [file exists [file join $dir uxel_lsdn_x1.char]]
} -result {1 1 0}
test main-4 {a measure that does not come: status 1 naming it, no CELL.char} -body {
    set dir [file join $rundir main4]
    lassign [fake_main {drop m20_sa} uxel_lsdn_x1 $typ $dir] rc out
    list $rc [string match "ERROR: *grid_0.log: measure missing: m20_sa*" $out] [file exists [file join $dir uxel_lsdn_x1.char]]
} -result {1 1 0}
test main-5 {an input capacitance not above 0: status 1} -body {
    set dir [file join $rundir main5]
    lassign [fake_main {cin -1e-15} uxel_lsdn_x1 $typ $dir] rc out
    list $rc [string match "ERROR: uxel_lsdn_x1 $typ: IN rise capacitance * pF is not above 0*" $out] [file exists [file join $dir uxel_lsdn_x1.char]]
} -result {1 1 0}

# ---- The command line on ngspice -------------------------------------------
test cmd-1 {usage: status 2} {
    list [lindex [char_cmd uxel_lsdn_x1] 0] [lindex [char_cmd uxel_lsdn_x1 $typ] 0] [lindex [char_cmd uxel_lsdn_x1 $typ -dir] 0] \
        [lindex [char_cmd uxel_lsdn_x1 $typ -bogus x] 0]
} {2 2 2 2}
test cmd-2 {an unknown corner: status 1 naming it} -body {
    lassign [char_cmd uxel_lsdn_x1 nokit -dir [file join $rundir cmd2]] rc out
    list $rc [string match "ERROR: unknown corner 'nokit'*" $out] [file exists [file join $rundir cmd2 uxel_lsdn_x1.char]]
} -result {1 1 0}
test cmd-3 {an unknown cell: status 1 naming it} -body {
    lassign [char_cmd uxel_nokit_x1 $typ -dir [file join $rundir cmd3]] rc out
    list $rc [string match "ERROR: unknown cell 'uxel_nokit_x1'*" $out] [file exists [file join $rundir cmd3 uxel_nokit_x1.char]]
} -result {1 1 0}
test cmd-4 {a missing netlist: status 1 naming it, an earlier CELL.char removed} -body {
    set dir [file join $rundir cmd4]
    uxel::bench::write_file [file join $dir uxel_lsdn_x1.char] "status ok\n"
    lassign [char_cmd uxel_lsdn_x1 $typ -dir $dir -netlist [file join $cases no_such.spice]] rc out
    list $rc [string match "ERROR: *no_such.spice missing*" $out] [file exists [file join $dir uxel_lsdn_x1.char]]
} -result {1 1 0}

# The down-shifter's extracted netlist with one change, in the run folder
proc lsdn_with {name re sub} {
    set text [uxel::bench::read_file [extracted_netlist uxel_lsdn_x1]]
    if {![regsub -line $re $text $sub text]} { error "lsdn_with: '$re' not in the netlist" }
    set path [file join $::rundir netlists $name.spice]
    uxel::bench::write_file $path $text
    return $path
}
test cmd-5 {an ngspice error: status 1 quoting ngspice's error line, no CELL.char} -body {
    set dir [file join $rundir cmd5]
    lassign [char_cmd uxel_lsdn_x1 $typ -dir $dir -netlist [lsdn_with cnomodel {^(Cw0 \S+ \S+) \S+$} {\1 cnomodel}]] rc out
    list $rc [string match "ERROR: *probe.log*: ngspice output: Error on line *" $out] [file exists [file join $dir uxel_lsdn_x1.char]]
} -result {1 1 0}
test cmd-6 {an output that never rises (its pull-up gone): status 1 naming the failed measure} -body {
    set dir [file join $rundir cmd6]
    lassign [char_cmd uxel_lsdn_x1 $typ -dir $dir -netlist [lsdn_with nopullup {^X\d+ (VDD\S* inb\S* OUT\S*|OUT\S* inb\S* VDD\S*) VDD\S* sg13_lv_pmos .*$} {}]] rc out
    list $rc [string match "ERROR: *probe.log: ngspice output: Error: measure  m0_da *failed!*" $out] [file exists [file join $dir uxel_lsdn_x1.char]]
} -result {1 1 0}

# The smallest cell at typical, for real (about 12 s)
set real_dir [file join $rundir real $typ uxel_lsdn_x1]
test real-1 {the down-shifter at typical: 49 points or more a table, capacitance, leakage a state} -body {
    lassign [char_cmd uxel_lsdn_x1 $typ -dir $real_dir -netlist [extracted_netlist uxel_lsdn_x1]] rc out
    set r [uxel::bench::read_result [file join $real_dir uxel_lsdn_x1.char]]
    set a [arc_of $r IN]
    set points [expr {[llength [dict get $a slews]] * [llength [dict get $a loads]]}]
    set shapes {}
    dict for {name table} [dict get $a tables] {
        lappend shapes [expr {[llength $table] == [llength [dict get $a slews]] && [llength [lindex $table 0]] == [llength [dict get $a loads]]}]
    }
    list $rc [expr {$points >= 49}] [lsort -unique $shapes] [dict size [dict get $a tables]] \
        [expr {[dict get $r pins IN rise_capacitance] > 0 && [dict get $r pins IN fall_capacitance] > 0}] \
        [lsort [dict keys [dict get $r leakage]]] [expr {min([dict get $r leakage !IN], [dict get $r leakage IN]) > 0}]
} -result {0 1 1 6 1 {!IN IN} 1}

# ---- Liberty ---------------------------------------------------------------
# Results of every cell with devices at both corners from the stand-in
set results [file join $rundir results]
foreach corner [list $typ $slow] {
    foreach cell [uxel::registry::with_devices] {
        lassign [fake_main {} $cell $corner [file join $results $corner $cell]] rc out
        if {$rc != 0} { error "stand-in results: $out" }
    }
}
# A copy of the typical results with CELL's result changed by SCRIPT (on r)
proc results_with {name cell script} {
    set dir [file join $::rundir libcases $name]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy [file join $::results $::typ] $dir
    set path [file join $dir $cell $cell.char]
    set r [uxel::bench::read_result $path]
    eval $script
    uxel::bench::write_file $path $r
    return $dir
}
# liberty.tcl over DIR, writing to an existing OUT; returns {status output
# unchanged} where unchanged says OUT still holds its earlier text
proc liberty_over {dir} {
    set out [file join $dir out.lib]
    uxel::bench::write_file $out "earlier text\n"
    lassign [liberty_cmd $::typ $out $dir] rc text
    set same [expr {[uxel::bench::read_file $out] eq "earlier text\n" && ![file exists $out.tmp]}]
    return [list $rc $text $same]
}

test lib-1 {every registry cell, arcs and tables from the results} -body {
    set out [file join $rundir lib1 uxel_typ.lib]
    lassign [liberty_cmd $typ $out [file join $results $typ]] rc text
    set lib [uxel::bench::read_file $out]
    list $rc [regexp -all -line {^  cell \(\S+\) \{$} $lib] [regexp -all {timing \(\) \{} $lib] \
        [string match "*library (uxel_$typ) \{*" $lib] [regexp {is_filler_cell : true;} $lib]
} -result {0 5 4 1 1}
test lib-2 {a missing result: status 1 naming it, no output written} -body {
    set dir [results_with lib2 uxel_lsdn_x1 {}]
    file delete [file join $dir uxel_isoand_x1 uxel_isoand_x1.char]
    set out [file join $dir new.lib]
    lassign [liberty_cmd $typ $out $dir] rc text
    list $rc [string match "ERROR: *uxel_isoand_x1.char missing*" $text] [file exists $out] [file exists $out.tmp]
} -result {1 1 0 0}
test lib-3 {a missing result: an earlier output unchanged} -body {
    set dir [results_with lib3 uxel_lsdn_x1 {}]
    file delete [file join $dir uxel_isoand_x1 uxel_isoand_x1.char]
    lassign [liberty_over $dir] rc text same
    list $rc [string match "ERROR: *uxel_isoand_x1.char missing*" $text] $same
} -result {1 1 1}
test lib-4 {a result cut short does not parse} -body {
    set dir [results_with lib4 uxel_lsdn_x1 { set r [string range $r 0 [expr {[string length $r] / 2}]] }]
    lassign [liberty_over $dir] rc text same
    list $rc [string match "ERROR: *uxel_lsdn_x1.char does not parse*" $text] $same
} -result {1 1 1}

# Changes to one arc's dict
proc arc_set {arc args} {
    upvar 1 r r
    set arcs [dict get $r arcs]
    set a [lindex $arcs $arc]
    dict set a {*}$args
    lset arcs $arc $a
    dict set r arcs $arcs
}
proc first_row {arc table script} {
    upvar 1 r r
    set t [dict get [lindex [dict get $r arcs] $arc] tables $table]
    set row [lindex $t 0]
    set row [apply [list row $script] $row]
    lset t 0 $row
    arc_set $arc tables $table $t
}
foreach {id name cell script pattern} {
    5  nan       uxel_lsdn_x1   { first_row 0 rise_delay {lreplace $row 3 3 nan} }
       "*uxel_lsdn_x1.char: arc IN->OUT rise_delay: 'nan' is not a number*"
    6  short     uxel_isoand_x1 { first_row 1 fall_slew {lrange $row 0 end-1} }
       "*uxel_isoand_x1.char: arc ISO->Y fall_slew: a row of 6 values, not 7*"
    7  rows      uxel_lsup_x1   { arc_set 0 tables rise_energy [lrange [dict get [lindex [dict get $r arcs] 0] tables rise_energy] 1 end] }
       "*uxel_lsup_x1.char: arc IN->OUT rise_energy: 6 rows, not 7*"
    8  corner    uxel_lsdn_x1   { dict set r corner $::slow }
       "*uxel_lsdn_x1.char: corner is not typ_1p20V_3p30V_25C*"
    9  status    uxel_lsdn_x1   { dict set r status error }
       "*uxel_lsdn_x1.char: status is not ok*"
    10 sense     uxel_isoand_x1 { arc_set 1 sense positive_unate }
       "*uxel_isoand_x1.char: arc ISO->Y: sense is 'positive_unate', not negative_unate*"
    11 noarc     uxel_isoand_x1 { dict set r arcs [lrange [dict get $r arcs] 0 0] }
       "*uxel_isoand_x1.char: 1 arcs, the registry gives 2*"
    12 leak      uxel_isoand_x1 { dict unset r leakage A&ISO }
       "*uxel_isoand_x1.char: leakage states *"
    13 cap       uxel_lsdn_x1   { dict set r pins IN fall_capacitance 0.0 }
       "*uxel_lsdn_x1.char: pin IN fall_capacitance 0.0 is not above 0*"
    14 nocap     uxel_lsdn_x1   { dict unset r pins IN }
       "*uxel_lsdn_x1.char: pin IN has no rise_capacitance*"
    15 loads     uxel_lsdn_x1   { arc_set 0 loads {0.001 0.0234 0.039 0.039 0.108 0.18 0.3} }
       "*uxel_lsdn_x1.char: arc IN->OUT: loads do not rise*"
    16 leaknan   uxel_lsdn_x1   { dict set r leakage IN -nan }
       "*uxel_lsdn_x1.char: leakage IN: '-nan' is not a number*"
} {
    test lib-$id "a garbled result ($name): status 1 naming the file and the cause, output unchanged" -body {
        set dir [results_with lib$id $cell $script]
        lassign [liberty_over $dir] rc text same
        list $rc [string match $pattern $text] $same
    } -result {1 1 1}
}
test lib-17 {the real down-shifter beside the stand-in's other cells} -body {
    set dir [results_with lib17 uxel_lsdn_x1 {}]
    file delete -force [file join $dir uxel_lsdn_x1]
    file mkdir [file join $dir uxel_lsdn_x1]
    file copy [file join $real_dir uxel_lsdn_x1.char] [file join $dir uxel_lsdn_x1]
    set out [file join $dir uxel_typ.lib]
    lassign [liberty_cmd $typ $out $dir] rc text
    set lib [uxel::bench::read_file $out]
    set cell [string range $lib [string first "cell (uxel_lsdn_x1)" $lib] [string first "cell (uxel_isoand_x1)" $lib]]
    list $rc [regexp -all {cell_rise \(delay_template\)} $cell] [regexp {is_level_shifter : true;} $cell] \
        [regexp -all {leakage_power \(\) \{} $cell] [regexp {level_shifter_type : HL;} $cell]
} -result {0 1 1 2 1}

# ---- make lib --------------------------------------------------------------
# A copy of the tree's characterisation part with the stand-in's results in place
# of build/char and no extracted netlists, so that a result removed is rebuilt by
# char.tcl and fails at once. build/extracted/.stamp is kept old (make -o).
set tree [file join $rundir tree]
proc make_tree {} {
    global tree root results
    file delete -force $tree
    foreach d {cells benches char signoff lef lib build/extracted build/char} { file mkdir [file join $tree $d] }
    foreach f [concat {Makefile cells/registry.tcl benches/common.tcl signoff/uxel.limits.toml} \
                   [lmap p [glob -directory [file join $root char] *.tcl] { string range $p [string length $root/] end }]] {
        file copy [file join $root $f] [file join $tree $f]
    }
    foreach f [glob [file join $root lef *.lef]] { file copy $f [file join $tree lef] }
    uxel::bench::write_file [file join $tree build extracted .stamp] ""
    file mtime [file join $tree build extracted .stamp] [expr {[clock seconds] - 7200}]
    foreach corner [list $::typ $::slow] { file copy [file join $results $corner] [file join $tree build char $corner] }
}
proc make_lib {args} {
    return [run_cmd env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C $::tree -o build/extracted/.stamp {*}$args lib]
}
# The libraries in DIR of the tree: name and text, a written one as "generated"
proc libs_in {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $::tree $dir] *.lib]] {
        set text [uxel::bench::read_file $f]
        lappend out [file tail $f] [expr {[string match "/\* Generated by 'make lib'*" $text] ? "generated" : $text}]
    }
    return $out
}
test make-1 {every result in place: build/lib built and copied over lib} -body {
    make_tree
    lassign [make_lib] rc out
    set built {}
    foreach corner [list $slow $typ] { lappend built [uxel::bench::read_file [file join $tree build lib uxel_$corner.lib]] }
    set copied {}
    foreach corner [list $slow $typ] { lappend copied [uxel::bench::read_file [file join $tree lib uxel_$corner.lib]] }
    list $rc [libs_in build/lib] [expr {$built eq $copied}]
} -result [list 0 [list uxel_$slow.lib generated uxel_$typ.lib generated] 1]

# Earlier libraries, an hour older than every result; the slow down-shifter's
# result is gone and its run fails (no netlist). Under make -k the typical
# corner's results are all there.
proc earlier_libs {} {
    foreach dir {build/lib lib} {
        foreach corner [list $::typ $::slow] {
            set f [file join $::tree $dir uxel_$corner.lib]
            uxel::bench::write_file $f "earlier $corner\n"
            file mtime $f [expr {[clock seconds] - 3600}]
        }
    }
    file delete [file join $::tree build char $::slow uxel_lsdn_x1 uxel_lsdn_x1.char]
}
test make-2 {one cell-corner fails: make lib fails naming it, no library changed} -body {
    make_tree
    earlier_libs
    lassign [make_lib] rc out
    list [expr {$rc != 0}] [string match "*ERROR: uxel_lsdn_x1: netlist *uxel_lsdn_x1.spice missing*" $out] \
        [libs_in build/lib] [libs_in lib] [file exists [file join $tree build char $slow uxel_lsdn_x1 uxel_lsdn_x1.char]]
} -result [list 1 1 [list uxel_$slow.lib "earlier $slow\n" uxel_$typ.lib "earlier $typ\n"] \
    [list uxel_$slow.lib "earlier $slow\n" uxel_$typ.lib "earlier $typ\n"] 0]
test make-3 {the same under make -k} -body {
    make_tree
    earlier_libs
    lassign [make_lib -k] rc out
    list [expr {$rc != 0}] [string match "*ERROR: uxel_lsdn_x1: netlist *uxel_lsdn_x1.spice missing*" $out] \
        [libs_in build/lib] [libs_in lib]
} -result [list 1 1 [list uxel_$slow.lib "earlier $slow\n" uxel_$typ.lib "earlier $typ\n"] \
    [list uxel_$slow.lib "earlier $slow\n" uxel_$typ.lib "earlier $typ\n"]]

cleanupTests
