# ============================================================================
# toggle.test: toggle-rate bench, judgement, search and cross-check
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches toggle.tcl]
source [file join $root benches compare.tcl]
source [file join $root tests listed_misses.tcl]

set typ typ_1p20V_3p30V_25C
set slow slow_1p08V_3p00V_125C

proc tcase {name} { return [uxel::bench::read_file [file join $::cases $name]] }

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}
# ---- Synthetic probes ---------------------------------------------------------
# No waveform is kept for these tests. The judgement's inputs, the ngspice output
# and the wrdata waveform of a probe, are built here from analytic waves.
# A probe's two texts, built from an analytic OUT wave: a list of vertices
# {t v t v ...}, straight between them. Times in the wave are in periods of the
# probe: in cycle k (from 1) the input rises at k - 1 and falls at k - 0.5. The
# text writers scale them by the period (s). Voltages in V.

# The wave's value at T (periods), on the straight segment that holds it.
proc value_at {pts t} {
    set n [expr {[llength $pts] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $pts [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    error "value_at: $t outside the wave"
}

# The wave from A to B: its vertices inside, and its values at A and B.
proc clip {pts a b} {
    set out [list $a [value_at $pts $a]]
    foreach {t v} $pts { if {$t > $a && $t < $b} { lappend out $t $v } }
    lappend out $b [value_at $pts $b]
    return $out
}

# OUT, cycle by cycle. LEVELS holds one {trough peak} a cycle. In cycle k OUT
# rises to the cycle's peak on a straight ramp RISE long (0 to 100 %), whose
# middle lies DELAY after the input's rise; it falls to the cycle's trough on a
# ramp FALL long, whose middle lies DELAY after the input's fall; between the
# ramps it holds the level. It starts on the first trough. The wave lasts one
# period a cycle (a probe of N judged cycles runs N + 1 periods); ramps that the
# ends of the run cut are cut there. Times in periods.
# With DELAY 0 each ramp is centred on an input edge. The judge's MAX and MIN of
# cycle k (over k - 1 .. k) then see the cycle's own trough and peak, and at the
# window's ends the middles of the rises into and out of it; no neighbour's level.
# With a DELAY from RISE / 2 on, the window opens on the previous cycle's trough.
proc wave {levels {delay 0.0} {rise 0.1} {fall 0.1}} {
    if {$rise <= 0 || $fall <= 0 || $rise + $fall > 1.0} {
        error "wave: a rise of $rise and a fall of $fall periods do not fit one period"
    }
    if {$delay < 0 || $delay >= 1.0} { error "wave: delay $delay is not from 0 to under a period" }
    set n [llength $levels]
    set prev [lindex $levels 0 0]
    set pts [list -1.0 $prev]
    for {set k 1} {$k <= $n} {incr k} {
        lassign [lindex $levels [expr {$k - 1}]] lo hi
        set r [expr {$k - 1 + $delay}]
        set f [expr {$k - 0.5 + $delay}]
        lappend pts [expr {$r - $rise / 2.0}] $prev [expr {$r + $rise / 2.0}] $hi \
            [expr {$f - $fall / 2.0}] $hi [expr {$f + $fall / 2.0}] $lo
        set prev $lo
    }
    lappend pts [expr {$n + 1.0 + $delay}] $prev
    return [clip $pts 0.0 $n]
}

# A pulse to the level V from T0 to T1 (periods; ramps of 0.02 period inside), where
# the wave holds one level from T0 to T1.
proc with_pulse {pts t0 t1 v} {
    set base [value_at $pts $t0]
    foreach {t x} $pts {
        if {$t > $t0 && $t < $t1 && $x != $base} { error "with_pulse: the wave does not hold a level from $t0 to $t1" }
    }
    if {[value_at $pts $t1] != $base} { error "with_pulse: the wave does not hold a level from $t0 to $t1" }
    lappend pts $t0 $base [expr {$t0 + 0.02}] $v [expr {$t1 - 0.02}] $v $t1 $base
    return [lsort -real -stride 2 -index 0 $pts]
}

# The text ngspice's wrdata writes for v(out): a line a time point, " TIME VALUE ",
# each %.8e with a column for the sign. Time points: every STEP periods (the deck's
# time step, period / 200) and every vertex, so the text holds the wave exactly.
# PERIOD in s.
proc wrdata {pts period {step 0.005}} {
    set end [lindex $pts end-1]
    set ts {}
    for {set i 0} {$i * $step < $end} {incr i} { lappend ts [expr {$i * $step}] }
    foreach {t v} $pts { lappend ts $t }
    set nseg [expr {[llength $pts] / 2 - 1}]
    set j 0
    set text ""
    set last ""
    foreach t [lsort -real $ts] {
        while {$j < $nseg - 1 && [lindex $pts [expr {2 * $j + 2}]] < $t} { incr j }
        lassign [lrange $pts [expr {2 * $j}] [expr {2 * $j + 3}]] t0 v0 t1 v1
        set v [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        set tt [format "% .8e" [expr {$t * $period}]]
        if {$tt eq $last} { continue }
        set last $tt
        append text "$tt [format "% .8e" $v] \n"
    }
    return $text
}

# The MAX and MIN .meas lines of cycles 4 .. NCYCLES, as ngspice-45 prints them:
# over the window k - 1 .. k, the extreme of the wave (its values at the window's
# ends and its vertices inside) and the first time it is reached.
proc meas_lines {pts period ncycles} {
    set text ""
    for {set k $uxel::toggle::first_cycle} {$k <= $ncycles} {incr k} {
        set cand [clip $pts [expr {$k - 1}] $k]
        set max {}
        set min {}
        foreach {t v} $cand {
            if {$max eq "" || $v > [lindex $max 0]} { set max [list $v $t] }
            if {$min eq "" || $v < [lindex $min 0]} { set min [list $v $t] }
        }
        foreach {name x} [list [format max_c%02d $k] $max [format min_c%02d $k] $min] {
            append text [format "%-20s=  %e at=  %e\n" $name [lindex $x 0] [expr {[lindex $x 1] * $period}]]
        }
    }
    return $text
}

# The ngspice output of a probe: ngspice-45's layout, as in its output for a real
# probe of uxel_lsup_x1 (the carriage return after the reference value included),
# with ROWS data rows and the MAX and MIN lines of the wave.
proc meas_log {pts period ncycles rows} {
    set text "\nNote: No compatibility mode selected!\n\n\n"
    append text "Circuit: * uxel toggle probe: a synthetic wave, period [format %g $period] s\n\n"
    append text "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
    append text "Using SPARSE 1.3 as Direct Linear Solver\n\n"
    append text "Initial Transient Solution\n--------------------------\n\n"
    append text " Reference value :  0.00000e+00\r\nNo. of Data Rows : $rows\n\n"
    append text "  Measurements for Transient Analysis\n\n"
    append text [meas_lines $pts $period $ncycles]
    append text "\nngspice-45 done\n"
    return $text
}

# Both texts of a probe of the wave at PERIOD (s) with NCYCLES judged cycles.
proc probe_texts {pts period ncycles} {
    set dat [wrdata $pts $period]
    set rows [regexp -all {\n} $dat]
    return [list [meas_log $pts $period $ncycles $rows] $dat]
}

# Judge a synthetic wave of NC judged cycles at 1 ns, VDDH 3.3 V.
proc judge_wave {pts {nc 20}} {
    lassign [probe_texts $pts 1e-9 $nc] log dat
    return [uxel::toggle::judge $log $dat 3.3 1e-9 $nc]
}

proc outcome {pts {nc 20}} { return [dict get [judge_wave $pts $nc] outcome] }

proc levels {n lo hi} { return [lrepeat $n [list $lo $hi]] }

# Levels of 21 cycles (20 judged and the one the deck runs after them), full
# swing, with cycle C's trough and peak set to LO and HI.
proc with_cycle {c lo hi} {
    set l [levels 21 0.0 3.3]
    lset l [expr {$c - 1}] [list $lo $hi]
    return $l
}

# ---- The synthetic probes themselves -------------------------------------------
test wave-1 {delay 0: cycle k's MAX and MIN are its own peak and trough} -body {
    set l [levels 6 0.0 3.3]
    lset l 3 {0.2 3.1}
    meas_lines [wave $l] 1e-9 5
} -result {max_c04             =  3.100000e+00 at=  3.050000e-09
min_c04             =  2.000000e-01 at=  3.550000e-09
max_c05             =  3.300000e+00 at=  4.050000e-09
min_c05             =  0.000000e+00 at=  4.550000e-09
}
test wave-2 {wrdata lines: two numbers in %.8e, the vertices and every period / 200} -body {
    set d [wrdata [wave [levels 2 0.0 3.3] 0.3 0.2 0.1] 1e-9]
    set lines [split [string trimright $d \n] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 60] [lindex $lines 61] [lindex $lines end]
} -result {401 { 0.00000000e+00  0.00000000e+00 } { 3.00000000e-10  1.65000000e+00 } { 3.05000000e-10  1.73250000e+00 } { 2.00000000e-09  0.00000000e+00 }}

# ---- The judgement: thresholds, one per cent each side ----------------------------
test judge-1 {a full swing in every cycle is reached} {
    outcome [wave [levels 21 0.0 3.3]]
} reached
test judge-2 {MIN 1 % under 10 % of VDDH (0.297 V) in cycle 12: reached} {
    outcome [wave [with_cycle 12 0.297 3.3]]
} reached
test judge-3 {MIN 1 % over 10 % of VDDH (0.363 V) in cycle 12 only: not reached} {
    outcome [wave [with_cycle 12 0.363 3.3]]
} not_reached
test judge-4 {MAX 1 % over 90 % of VDDH (3.003 V) in cycle 12: reached} {
    outcome [wave [with_cycle 12 0.0 3.003]]
} reached
test judge-5 {MAX 1 % under 90 % of VDDH (2.937 V) in cycle 12 only: not reached} {
    outcome [wave [with_cycle 12 0.0 2.937]]
} not_reached
test judge-6 {MAX 1 % under in the last cycle (20) only: not reached} {
    outcome [wave [with_cycle 20 0.0 2.937]]
} not_reached
test judge-7 {cycles 1 to 3 may fail: judged from the fourth on} {
    set l [levels 21 0.0 3.3]
    foreach c {0 1 2} { lset l $c {1.0 2.0} }
    outcome [wave $l]
} reached
test judge-8 {cycle 4 failing is not reached} {
    outcome [wave [with_cycle 4 0.0 2.937]]
} not_reached
test judge-9 {the reason names the cycle and the value} {
    dict get [judge_wave [wave [with_cycle 12 0.363 3.3]]] reason
} {cycle 12: MIN 0.3630 V > 0.3300 V}
test judge-10 {a late output (delay 0.3 period): the window of cycle k opens on cycle k - 1's trough} -body {
    # Troughs of 0.363 V in cycles 11 and 12: only cycle 12's window (11 .. 12)
    # holds no level under 10 %; cycle 11's opens on cycle 10's 0 V, cycle 13's
    # closes on its own 0 V.
    set l [levels 21 0.0 3.3]
    lset l 10 {0.363 3.3}
    lset l 11 {0.363 3.3}
    dict get [judge_wave [wave $l 0.3]] reason
} -result {cycle 12: MIN 0.3630 V > 0.3300 V}
test judge-11 {slow rise (0.45 period), fast fall (0.05 period), delay 0.3 period: reached} {
    outcome [wave [levels 21 0.0 3.3] 0.3 0.45 0.05]
} reached

# ---- Shrinking peaks, dropped pulses, glitches, late outputs ---------------------
test shrink-1 {peaks shrink 40 mV a cycle: the best cycles pass, cycle 13 on does not} -body {
    # Peak of cycle k: 3.3 V - 0.04 V * (k - 4); cycle 12 2.980 V, cycle 13 2.940 V.
    set l {}
    for {set k 1} {$k <= 21} {incr k} { lappend l [list 0.0 [expr {3.3 - 0.04 * ($k - 4)}]] }
    set j [judge_wave [wave $l]]
    list [dict get $j outcome] [string match "cycle 13: MAX*" [dict get $j reason]] [dict get $j worst_max_cycle]
} -result {not_reached 1 20}
test shrink-2 {peaks shrink below 50 %: swing and crossings both fail} -body {
    set l {}
    for {set k 1} {$k <= 21} {incr k} { lappend l [list 0.0 [expr {max(0.5, 3.3 - 0.3 * ($k - 4))}]] }
    set j [judge_wave [wave $l]]
    list [dict get $j outcome] [regexp {rise\(s\)} [dict get $j reason]]
} -result {not_reached 1}
test drop-1 {a latch that answers every second pulse: MAX and MIN pass, crossings do not} -body {
    # OUT rises with the odd cycles and stays high (trough = peak = 3.3 V), and
    # falls with the even ones: a period of 2T, full swing. Delay 0.3 period, so
    # each MAX and MIN window holds a high and a low level; the crossings, one a
    # cycle, leave every second counting window with none.
    set l {}
    for {set k 1} {$k <= 21} {incr k} { lappend l [expr {$k % 2 ? {3.3 3.3} : {0.0 3.3}}] }
    set j [judge_wave [wave $l 0.3]]
    list [dict get $j outcome] [string match "*MAX*" [dict get $j reason]] [string match "*MIN*" [dict get $j reason]] \
        [regexp {cycle \d+: [01] rise\(s\) and [01] fall\(s\)} [dict get $j reason]]
} -result {not_reached 0 0 1}
test glitch-1 {a second pulse inside cycle 9: two rises, not reached} -body {
    # A pulse to 3.3 V from 8.65 to 8.75 periods, in cycle 9's low phase (8.55 .. 8.95).
    set j [judge_wave [with_pulse [wave [levels 21 0.0 3.3]] 8.65 8.75 3.3]]
    list [dict get $j outcome] [dict get $j reason]
} -result {not_reached {cycle 9: 2 rise(s) and 2 fall(s) through 1.650 V}}
test late-1 {an output late by 0.5 period, falling right on the input's cycle edges: reached} {
    outcome [wave [levels 21 0.0 3.3] 0.5]
} reached
test late-2 {an output late by 0.25 period: reached} {
    outcome [wave [levels 21 0.0 3.3] 0.25]
} reached
test late-3 {a late output that drops cycle 12's pulse: not reached} {
    outcome [wave [with_cycle 12 0.0 0.0] 0.25]
} not_reached

# ---- Worst cycles: unequal values in both orders, and a tie ----------------------
test worst-1 {least MAX: cycle 5 lower than cycle 9} {
    set l [levels 21 0.0 3.3]
    lset l 4 {0.0 3.1}
    lset l 8 {0.0 3.2}
    set j [judge_wave [wave $l]]
    list [dict get $j worst_max] [dict get $j worst_max_cycle]
} {3.1 5}
test worst-2 {least MAX: cycle 9 lower than cycle 5} {
    set l [levels 21 0.0 3.3]
    lset l 4 {0.0 3.2}
    lset l 8 {0.0 3.1}
    set j [judge_wave [wave $l]]
    list [dict get $j worst_max] [dict get $j worst_max_cycle]
} {3.1 9}
test worst-3 {greatest MIN: cycle 6 higher than cycle 15} {
    set l [levels 21 0.0 3.3]
    lset l 5 {0.2 3.3}
    lset l 14 {0.1 3.3}
    set j [judge_wave [wave $l]]
    list [dict get $j worst_min] [dict get $j worst_min_cycle]
} {0.2 6}
test worst-4 {greatest MIN: cycle 15 higher than cycle 6} {
    set l [levels 21 0.0 3.3]
    lset l 5 {0.1 3.3}
    lset l 14 {0.2 3.3}
    set j [judge_wave [wave $l]]
    list [dict get $j worst_min] [dict get $j worst_min_cycle]
} {0.2 15}
test worst-5 {a tie goes to the earlier cycle} {
    set l [levels 21 0.0 3.3]
    lset l 6 {0.0 3.1}
    lset l 10 {0.0 3.1}
    dict get [judge_wave [wave $l]] worst_max_cycle
} 7
test gap-1 {window offset: the widest gap between phases, first order} {
    format %.3f [uxel::toggle::window_offset {0.1 0.2 0.6} 1.0]
} 0.850
test gap-2 {window offset: the widest gap inside the period} {
    format %.3f [uxel::toggle::window_offset {0.1 0.2 0.3 0.9} 1.0]
} 0.600
test gap-3 {window offset: the same crossings in the other order, and a period later} {
    format %.3f [uxel::toggle::window_offset {1.9 0.3 1.1 0.2} 1.0]
} 0.600
test gap-4 {window offset: two equal gaps, the first in phase order wins} {
    format %.3f [uxel::toggle::window_offset {0.5 0.0} 1.0]
} 0.250
test gap-5 {window offset with no crossings is 0} {
    uxel::toggle::window_offset {} 1.0
} 0.0

# ---- A real probe's measures, and garbled texts -----------------------------------
# A real probe printed these measure lines: uxel_lsup_x1 at typical, 500 MHz, 6
# periods with cycles 4 and 5 judged (uxel::toggle::deck with ncycles 5, ngspice-45,
# build/extracted/uxel_lsup_x1.spice; run on 2026-12-19).
set real_lines {max_c04             =  3.325075e+00 at=  7.401667e-09
min_c04             =  -3.705415e-02 at=  6.271667e-09
max_c05             =  3.325075e+00 at=  9.401667e-09
min_c05             =  -3.705415e-02 at=  8.271667e-09
}
proc real_line {name} {
    foreach line [split $::real_lines \n] { if {[string match "$name *" $line]} { return $line } }
    error "real_line: no $name"
}
# A wave of that probe's shape, the same in each 2 ns cycle (ns after the input's
# rise): 0 V at 0, an undershoot to -37.05415 mV at 0.271667, 0 V at 0.34, a rise
# to 3.30 V at 0.75, an overshoot to 3.325075 V at 1.401667, 3.30 V at 1.45, a fall
# to 0 V at 1.80; 6 cycles (12 ns). Times in the wave: periods, ns / 2.
proc real_wave {} {
    set pts {}
    for {set k 0} {$k < 6} {incr k} {
        foreach {ns v} {0.0 0.0 0.271667 -0.03705415 0.34 0.0 0.75 3.30 1.401667 3.325075 1.45 3.30 1.80 0.0} {
            lappend pts [expr {$k + $ns / 2.0}] $v
        }
    }
    lappend pts 6.0 0.0
    return $pts
}
lassign [probe_texts [real_wave] 2e-9 5] real_log real_dat

# The wrdata text cut before its line at time T (s), keeping the first CHARS
# characters of that line (0: cut at the line end).
proc cut_at {dat t {chars 0}} {
    set key [format "% .8e" $t]
    set i [string first "\n$key " $dat]
    if {$i < 0} { error "cut_at: no line at $key" }
    return [string range $dat 0 [expr {$i + $chars}]]
}
# The wrdata text with the line at time T (s) changed by the substitution SUBST.
proc edit_line {dat t subst} {
    set lines [split $dat \n]
    set i [lsearch -glob $lines "[format "% .8e" $t] *"]
    if {$i < 0} { error "edit_line: no line at $t" }
    switch -- $subst {
        nan { lset lines $i "[format "% .8e" $t]  nan " }
        back { set lines [lreplace $lines [expr {$i - 1}] $i [lindex $lines $i] [lindex $lines [expr {$i - 1}]]] }
        default { error "edit_line: '$subst'" }
    }
    return [join $lines \n]
}
# The ngspice output with the text FROM replaced by TO, exactly once.
proc edit_log {log from to} {
    set i [string first $from $log]
    if {$i < 0 || [string first $from $log [expr {$i + 1}]] >= 0} { error "edit_log: '$from' is not in the text once" }
    return [string replace $log $i [expr {$i + [string length $from] - 1}] $to]
}
proc judge_real {log dat {ncycles 5} {vddh 3.3}} {
    uxel::toggle::judge $log $dat $vddh 2e-9 $ncycles
}

test real-shape-1 {the wave of the real probe's shape gives its measure lines} -body {
    meas_lines [real_wave] 2e-9 5
} -result $real_lines
test real-out-1 {the real probe's measures, with that wave (5 cycles), are reached} {
    dict get [judge_real $real_log $real_dat] outcome
} reached
test garbled-1 {waveform cut in mid-line} {
    # The text ends in " 7.00000000e" (cycle 4, at 7.0 ns), with no line end.
    fails {judge_real $real_log [cut_at $real_dat 7.0e-9 12]} "*waveform line*1 fields, not 2*"
} ok
test garbled-2 {waveform cut at a line end: it ends before the last cycle} {
    fails {judge_real $real_log [cut_at $real_dat 7.0e-9]} "*waveform ends at*cut*"
} ok
test garbled-3 {a nan in the waveform} {
    fails {judge_real $real_log [edit_line $real_dat 8.0e-9 nan]} "*'nan' is not a number*"
} ok
test garbled-4 {time going back in the waveform} {
    # The lines at 5.99 ns and 6.00 ns swapped.
    fails {judge_real $real_log [edit_line $real_dat 6.0e-9 back]} "*time goes back*"
} ok
test garbled-5 {a non-numeric measure value} {
    fails {judge_real [edit_log $real_log [real_line min_c05] [string map {e-02 e-O2} [real_line min_c05]]] $real_dat} \
        "*measure min_c05: '-3.705415e-O2' is not a number*"
} ok
test garbled-6 {a missing measure} {
    fails {judge_real [edit_log $real_log "[real_line min_c05]\n" ""] $real_dat} \
        "*measure missing: min_c05*"
} ok
test garbled-7 {a failed measure, as ngspice prints it} {
    # ngspice prints the error before the measure lines and leaves the line out.
    set bad_log [edit_log $real_log "[real_line max_c05]\n" ""]
    set bad_log [edit_log $bad_log "Transient Analysis\n\n" "Transient Analysis\n\n\nError: measure  max_c05  max(TRIG) : out of interval\n .meas tran max_c05 max v(out) from=8.000000000e-09 to=1.000000000e-08 failed!\n\n\n"]
    fails {judge_real $bad_log $real_dat} "*Error: measure  max_c05*"
} ok
test garbled-8 {ngspice output cut before the data rows} {
    set bad_log [string range $real_log 0 [expr {[string first " Reference value" $real_log] - 1}]]
    fails {judge_real $bad_log $real_dat} "*no transient data rows*"
} ok
test garbled-9 {every measure twice} {
    fails {judge_real [edit_log $real_log "\n\n  Measurements" "\n\n  Measurements for Transient Analysis\n\n$real_lines\n  Measurements"] $real_dat} \
        "*appears twice*"
} ok
test garbled-10 {a measure line that does not parse} {
    # max_c04's line ends in "at=".
    fails {judge_real [edit_log $real_log [real_line max_c04] [regsub {at=.*} [real_line max_c04] at=]] $real_dat} "*does not parse*"
} ok
test garbled-11 {empty inputs} {
    fails {uxel::toggle::judge "" "" 3.3 2e-9 5} "*no transient data rows*"
} ok
test garbled-12 {a warning in the output fails} {
    fails {judge_real "Warning: timestep too small\n$real_log" $real_dat} "*Warning: timestep too small*"
} ok
test garbled-13 {a measure not asked for} {
    fails {judge_real [edit_log $real_log "min_c05 " "min_c06 "] $real_dat} "*not asked for*"
} ok
test garbled-14 {a waveform that starts after cycle 4 has begun} {
    # The lines before 6.5 ns left out: cycle 4 runs from 6.0 ns.
    set dat [string range $real_dat [expr {[string first "\n 6.50000000e-09 " $real_dat] + 1}] end]
    fails {judge_real $real_log $dat} "*waveform starts at 6.5e-*9 s, after cycle 4*"
} ok
test judge-args-1 {ncycles 4 is the least} {
    fails {judge_real $real_log $real_dat 3} "*ncycles '3'*"
} ok
test judge-args-2 {a garbled rail voltage} {
    fails {judge_real $real_log $real_dat 5 3,3} "*rail '3,3' is not a positive number*"
} ok

# ---- The search, with fake probes ----------------------------------------------
# A fake probe: reached up to LIMIT Hz; it counts its calls and keeps their rates.
proc fake {limit rate} {
    lappend ::fake_rates $rate
    if {$rate <= $limit} { return [list reached {}] }
    return [list not_reached {}]
}
proc search_fake {probe lo hi n} {
    set ::fake_rates {}
    return [uxel::toggle::search $probe $lo $hi $n]
}
test search-1 {bisection: both ends first, then a fixed count of probes} -body {
    set r [search_fake {fake 1.0e9} 50e6 2.5e9 12]
    list [llength $::fake_rates] [lrange $::fake_rates 0 1] [format %.4f [expr {[dict get $r resolution] / 1e6}]] \
        [expr {[dict get $r rate] <= 1.0e9 && [dict get $r rate] + [dict get $r resolution] > 1.0e9}]
} -result {14 {50e6 2.5e9} 0.5981 1}
test search-2 {the limit just past a probe point: the last reached rate is that point} -body {
    # 50 MHz + 2.45 GHz / 2 = 1.275 GHz is the first midpoint; limit 1 Hz above it.
    set r [search_fake {fake 1275000001.0} 50e6 2.5e9 12]
    expr {[dict get $r rate] >= 1.275e9 && [dict get $r rate] <= 1275000001.0}
} -result 1
test search-3 {the limit just under a probe point: that point is not reached} -body {
    set r [search_fake {fake 1274999999.0} 50e6 2.5e9 12]
    expr {[dict get $r rate] < 1.275e9 && [dict get $r rate] + [dict get $r resolution] >= 1.275e9}
} -result 1
test search-4 {a range whose low end is not reached fails, never returns its end} {
    fails {search_fake {fake 40e6} 50e6 2.5e9 12} "*range misses: the low end 5e+07 Hz is not reached*"
} ok
test search-5 {a range whose high end is reached fails, never returns its end} {
    fails {search_fake {fake 3e9} 50e6 2.5e9 12} "*range misses: the high end 2.5e+09 Hz is reached*"
} ok
test search-6 {the low end is tried before the high end} {
    catch {search_fake {fake 40e6} 50e6 2.5e9 12}
    set ::fake_rates
} 50e6
proc fake_err {n rate} {
    lappend ::fake_rates $rate
    if {[llength $::fake_rates] == $n} { return [list error "ngspice exited with status 1"] }
    if {$rate <= 1e9} { return [list reached {}] }
    return [list not_reached {}]
}
test search-7 {an error in mid-search ends it as a failure, and no probe runs after it} -body {
    set m [fails {search_fake {fake_err 6} 50e6 2.5e9 12} "*search failed: probe 6 at*ngspice exited with status 1*"]
    list $m [llength $::fake_rates]
} -result {ok 6}
test search-8 {an error at the low end is an error, not a range that misses} {
    fails {search_fake {fake_err 1} 50e6 2.5e9 12} "*probe at the low end*ngspice exited*"
} ok
test search-9 {an error at the high end is an error, never 'too fast'} {
    fails {search_fake {fake_err 2} 50e6 2.5e9 12} "*probe at the high end*ngspice exited*"
} ok
proc fake_raise {rate} { error "deck: boom" }
test search-10 {a probe that raises a Tcl error fails the search} {
    fails {search_fake fake_raise 50e6 2.5e9 12} "*probe raised: deck: boom*"
} ok
proc fake_garbled {rate} { return maybe }
test search-11 {a probe answer that is none of the three outcomes fails} {
    fails {search_fake fake_garbled 50e6 2.5e9 12} "*answered 'maybe'*"
} ok
test search-12 {the failure carries the probes run so far} -body {
    catch {search_fake {fake_err 4} 50e6 2.5e9 12} m o
    set code [dict get $o -errorcode]
    list [lindex $code 0] [llength [lindex $code 1]] [lindex [lindex $code 1] end 1]
} -result {UXEL_SEARCH 4 error}
test search-13 {one bisection probe is the least} {
    fails {search_fake {fake 1e9} 50e6 2.5e9 0} "*probe count '0'*"
} ok
test search-14 {low end not below the high end} {
    fails {search_fake {fake 1e9} 2.5e9 2.5e9 12} "*not below high end*"
} ok
test search-15 {a garbled end} {
    fails {search_fake {fake 1e9} 50MHz 2.5e9 12} "*low end '50MHz'*"
} ok

# ---- The judgement: one per mille each side, on either rail -----------------------
# Judge a synthetic wave (levels in V) against an output rail of VRAIL volts.
proc judge_rail {pts vrail {nc 20}} {
    lassign [probe_texts $pts 1e-9 $nc] log dat
    return [dict get [uxel::toggle::judge $log $dat $vrail 1e-9 $nc] outcome]
}
proc with_cycle_rail {c lo hi vrail} {
    set l [levels 21 0.0 $vrail]
    lset l [expr {$c - 1}] [list $lo $hi]
    return $l
}
test edge-1 {MAX at 90.1 % of VDDH in cycle 12: reached} {
    judge_rail [wave [with_cycle_rail 12 0.0 [expr {0.901 * 3.3}] 3.3]] 3.3
} reached
test edge-2 {MAX at 89.9 % of VDDH in cycle 12: not reached} {
    judge_rail [wave [with_cycle_rail 12 0.0 [expr {0.899 * 3.3}] 3.3]] 3.3
} not_reached
test edge-3 {MIN at 9.9 % of VDDH in cycle 12: reached} {
    judge_rail [wave [with_cycle_rail 12 [expr {0.099 * 3.3}] 3.3 3.3]] 3.3
} reached
test edge-4 {MIN at 10.1 % of VDDH in cycle 12: not reached} {
    judge_rail [wave [with_cycle_rail 12 [expr {0.101 * 3.3}] 3.3 3.3]] 3.3
} not_reached
test edge-5 {a down-shifter's OUT on VDD (1.2 V): MAX at 90.1 % reached, at 89.9 % not} {
    list [judge_rail [wave [with_cycle_rail 12 0.0 [expr {0.901 * 1.2}] 1.2]] 1.2] \
        [judge_rail [wave [with_cycle_rail 12 0.0 [expr {0.899 * 1.2}] 1.2]] 1.2]
} {reached not_reached}
test edge-6 {a down-shifter's OUT on VDD: MIN at 9.9 % reached, at 10.1 % not} {
    list [judge_rail [wave [with_cycle_rail 12 [expr {0.099 * 1.2}] 1.2 1.2]] 1.2] \
        [judge_rail [wave [with_cycle_rail 12 [expr {0.101 * 1.2}] 1.2 1.2]] 1.2]
} {reached not_reached}
test edge-7 {a full 1.2 V swing judged against a 3.3 V rail is not reached} {
    judge_rail [wave [levels 21 0.0 1.2]] 3.3
} not_reached

# ---- The second simulation's raw file -------------------------------------------
# The ASCII raw file ngspice writes for time and v(out), the wave sampled as
# wrdata above (every STEP periods and every vertex). PERIOD in s.
proc rawtext {pts period {step 0.005}} {
    set pairs {}
    foreach line [split [string trim [wrdata $pts $period $step] \n] \n] {
        lappend pairs [regexp -all -inline {\S+} $line]
    }
    set text "Title: * uxel toggle probe: a synthetic wave\nDate: Sat Dec 19 22:57:32  2026\n"
    append text "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: 2\nNo. Points: [llength $pairs]\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n"
    set i 0
    foreach p $pairs {
        append text " $i\t[format %.15e [lindex $p 0]]\n\t[format %.15e [lindex $p 1]]\n\n"
        incr i
    }
    return $text
}
set raw_log "Circuit: * uxel toggle probe\n\nNo. of Data Rows : 4200\nASCII raw file \"check.raw\"\nngspice-45 done\n"
proc judge_raw_wave {pts {vrail 3.3} {nc 20}} {
    return [uxel::toggle::judge_raw $::raw_log [rawtext $pts 1e-9] $vrail 1e-9 $nc]
}
set raw_full [rawtext [wave [levels 21 0.0 3.3]] 1e-9]
proc raw_edit {from to} {
    global raw_full
    set i [string first $from $raw_full]
    if {$i < 0} { error "raw_edit: no '$from'" }
    return [string replace $raw_full $i [expr {$i + [string length $from] - 1}] $to]
}
test raw-1 {a raw file reads to the same points as the wrdata text of the wave} -body {
    set pts [wave [levels 6 0.0 3.3]]
    lassign [uxel::toggle::parse_raw [rawtext $pts 1e-9]] t v
    lassign [uxel::toggle::parse_wave [wrdata $pts 1e-9]] t2 v2
    list [llength $t] [expr {$t eq $t2}] [expr {[lmap x $v {format %.6f $x}] eq [lmap x $v2 {format %.6f $x}]}]
} -result {1201 1 1}
test raw-2 {a full swing in every cycle, judged from the raw file: reached} {
    dict get [judge_raw_wave [wave [levels 21 0.0 3.3]]] outcome
} reached
test raw-3 {MAX at 89.9 % and 90.1 % in cycle 12, from the raw file} {
    list [dict get [judge_raw_wave [wave [with_cycle 12 0.0 [expr {0.899 * 3.3}]]]] outcome] \
        [dict get [judge_raw_wave [wave [with_cycle 12 0.0 [expr {0.901 * 3.3}]]]] outcome]
} {not_reached reached}
test raw-4 {every second pulse dropped, from the raw file: not reached on the crossings} -body {
    set l {}
    for {set k 1} {$k <= 21} {incr k} { lappend l [expr {$k % 2 ? {3.3 3.3} : {0.0 3.3}}] }
    set j [judge_raw_wave [wave $l 0.3]]
    list [dict get $j outcome] [regexp {cycle \d+: [01] rise\(s\) and [01] fall\(s\)} [dict get $j reason]]
} -result {not_reached 1}
test raw-5 {a point count one over the points written fails} {
    set n [regexp -inline {No\. Points: (\d+)} $raw_full]
    fails {uxel::toggle::parse_raw [raw_edit [lindex $n 0] "No. Points: [expr {[lindex $n 1] + 1}]"]} "*cut or garbled*"
} ok
test raw-6 {a point count one under fails on the text after it} {
    set n [regexp -inline {No\. Points: (\d+)} $raw_full]
    fails {uxel::toggle::parse_raw [raw_edit [lindex $n 0] "No. Points: [expr {[lindex $n 1] - 1}]"]} "*text after point*"
} ok
test raw-7 {a garbled value fails} {
    fails {uxel::toggle::parse_raw [raw_edit "\n\t3.300000000000000e+00\n" "\n\t3.3000000000000O0e+00\n"]} "*v(out): '3.3000000000000O0e+00' is not a number*"
} ok
test raw-8 {another variable than v(out) fails} {
    fails {uxel::toggle::parse_raw [raw_edit "\t1\tv(out)\tvoltage" "\t1\tv(in)\tvoltage"]} "*variable*want '1 v(out)'*"
} ok
test raw-9 {an unknown header line fails} {
    fails {uxel::toggle::parse_raw [raw_edit "Flags: real\n" "Flags: real\nBinary:\n"]} "*'Binary:' is no header line*"
} ok
test raw-10 {complex values fail} {
    fails {uxel::toggle::parse_raw [raw_edit "Flags: real" "Flags: complex"]} "*flags 'complex', not real*"
} ok
test raw-11 {a point index out of order fails} {
    fails {uxel::toggle::parse_raw [raw_edit "\n 2\t" "\n 3\t"]} "*point 2*index '3'*"
} ok
test raw-12 {an empty file fails} {
    fails {uxel::toggle::parse_raw ""} "*header 'Plotname' missing*"
} ok
test raw-13 {a measure line in the second simulation's output fails} {
    fails {uxel::toggle::judge_raw "max_c04 = 3.3\n$raw_log" $raw_full 3.3 1e-9 20} "*'max_c04' was not asked for*"
} ok
test raw-14 {a raw file that ends before the last cycle fails} {
    set i [string first "\n 2000\t" $raw_full]
    fails {uxel::toggle::judge_raw $raw_log [string range $raw_full 0 $i] 3.3 1e-9 20} "*cut or garbled*"
} ok

# ---- The cross-check, with fake probes -------------------------------------------
test xcheck-1 {a rate the probes agree with: 0.98x reached, 1.02x not} -body {
    set x [uxel::toggle::crosscheck {fake 1.0e9} 1.0e9]
    list [dict get $x agree] [lindex [dict get $x under] 1] [lindex [dict get $x over] 1] [format %.4g [lindex [dict get $x over] 0]]
} -result {1 reached not_reached 1.02e+09}
test xcheck-2 {a search that stopped at half the rate: 1.02x is reached, they disagree} -body {
    set x [uxel::toggle::crosscheck {fake 1.0e9} 0.5e9]
    list [dict get $x agree] [string match "*1.02x*is reached, the search says not_reached*" [dict get $x reason]]
} -result {0 1}
test xcheck-3 {a search that overshot: 0.98x is not reached, they disagree} -body {
    set x [uxel::toggle::crosscheck {fake 1.0e9} 1.1e9]
    list [dict get $x agree] [string match "*0.98x*is not_reached, the search says reached*" [dict get $x reason]]
} -result {0 1}
test xcheck-4 {the limit 1 % over the rate found: agree; 3 % over: 1.02x reached, disagree} {
    list [dict get [uxel::toggle::crosscheck {fake 1.01e9} 1.0e9] agree] [dict get [uxel::toggle::crosscheck {fake 1.03e9} 1.0e9] agree]
} {1 0}
test xcheck-5 {an error in the second simulation is a disagreement} -body {
    set ::fake_rates {}
    set x [uxel::toggle::crosscheck {fake_err 1} 1.0e9]
    list [dict get $x agree] [string match "*second simulation at*ngspice exited*" [dict get $x reason]]
} -result {0 1}

# ---- The deck -------------------------------------------------------------------
# The deck only names the netlist; these cases need no file there.
set netlist_path [file join $root build extracted uxel_lsup_x1.spice]
test deck-1 {per-cycle MAX and MIN for cycles 4 to 20, never WHEN} -body {
    set d [uxel::toggle::deck uxel_lsup_x1 $typ $netlist_path 1e9 p.dat]
    list [regexp -all {\.meas tran max_c\d\d MAX v\(out\)} $d] [regexp -all {\.meas tran min_c\d\d MIN v\(out\)} $d] \
        [regexp -nocase {WHEN} $d] [regexp {max_c04 MAX v\(out\) FROM=3\.0+e-09 TO=4\.0+e-09} $d] \
        [regexp {\.tran 5\.0+e-12 2\.10+e-08\n} $d] [regexp {wrdata p\.dat v\(out\)} $d]
} -result {17 17 0 1 1 1}
test deck-2 {a half period just longer than the input ramp (2.99 GHz) is a deck} {
    string match "*PULSE*" [uxel::toggle::deck uxel_lsup_x1 $typ $netlist_path 2.99e9 p.dat]
} 1
test deck-3 {a half period just shorter than the input ramp (3.01 GHz) fails} {
    fails {uxel::toggle::deck uxel_lsup_x1 $typ $netlist_path 3.01e9 p.dat} "*is not longer than the input ramp*"
} ok
test deck-4 {no toggle deck for a cell that is no level shifter} {
    fails {uxel::toggle::deck sg13g2_and2_1 $typ $netlist_path 1e9 p.dat} "*no level shifter*"
} ok
test deck-5 {the slow corner's models, temperature and rails} -body {
    set d [uxel::toggle::deck sg13g2_LevelUp $slow $netlist_path 1e9 p.dat]
    list [regexp {cornerMOShv\.lib mos_ss} $d] [regexp {\.temp 125} $d] [regexp {VDDH vddh 0 3\.0} $d] \
        [regexp {X1 vdd vddh vss in out sg13g2_LevelUp} $d] [regexp {set num_threads=1} $d]
} -result {1 1 1 1 1}
test deck-6 {the down-shifter: IN from 0 V to VDDH, no VDDH port} -body {
    set d [uxel::toggle::deck uxel_lsdn_x1 $typ $netlist_path 1e9 p.dat]
    list [regexp {VIN in 0 PULSE\(0 3\.3 0 } $d] [regexp {\nX1 in out vdd vss uxel_lsdn_x1\n} $d] [regexp {CL out 0 1\.0+e-14} $d]
} -result {1 1 1}
test deck-7 {the second simulation's deck: ten times the steps, a maximum step, an ASCII raw file, no .meas} -body {
    set d [uxel::toggle::deck uxel_lsup_x1 $typ $netlist_path 1e9 c.raw raw 2000]
    list [regexp {\.tran 5\.0+e-13 2\.10+e-08 0 5\.0+e-13\n} $d] [regexp {set filetype=ascii\nwrite c\.raw v\(out\)} $d] [regexp {\.meas} $d]
} -result {1 1 0}
test deck-8 {a deck kind not known fails} {
    fails {uxel::toggle::deck uxel_lsup_x1 $typ $netlist_path 1e9 c.raw binary} "*deck kind 'binary'*"
} ok

# ---- The hand estimate ----------------------------------------------------------
test estimate-1 {the formula on round numbers} {
    # d 0.4 ns, t2080 0.15 ns: t1090 0.2 ns; half period 0.5 ns; 1 GHz.
    format %.4f [expr {[uxel::toggle::estimate {delay_rise 0.4e-9 slew_rise 0.15e-9 delay_fall 0.4e-9 slew_fall 0.15e-9}] / 1e9}]
} 1.0000
test estimate-2 {the slower edge decides: the rise} {
    format %.4f [expr {[uxel::toggle::estimate {delay_rise 0.6e-9 slew_rise 0.15e-9 delay_fall 0.4e-9 slew_fall 0.15e-9}] / 1e9}]
} 0.7143
test estimate-3 {the slower edge decides: the fall} {
    format %.4f [expr {[uxel::toggle::estimate {delay_rise 0.4e-9 slew_rise 0.15e-9 delay_fall 0.6e-9 slew_fall 0.15e-9}] / 1e9}]
} 0.7143
test estimate-4 {a zero slew fails} {
    fails {uxel::toggle::estimate {delay_rise 0.4e-9 slew_rise 0 delay_fall 0.4e-9 slew_fall 0.15e-9}} "*slew of the rise edge '0'*"
} ok
test estimate-5 {a missing figure fails} {
    fails {uxel::toggle::estimate {delay_rise 0.4e-9 slew_rise 0.15e-9 delay_fall 0.4e-9}} "*slew_fall*"
} ok

# ---- Listed misses ----------------------------------------------------------------
# A listed-miss file of one line, ngspice-2 at FIGURE with TOLERANCE.
proc listed_file {figure tol} {
    set path [file join $::root build tests runs toggle listed [format "l%s_%s.txt" $figure $tol]]
    uxel::bench::write_file $path "# name  figure  tolerance  reason\nngspice-2  $figure  $tol  the hand estimate\n"
    return $path
}
test listed-1 {ratio 3.0 where 1.72 is listed fails} {
    string match "ngspice-2 leaves its listed figure 1.72 +- 10 %: now 3*" \
        [uxel::listed::verdict [listed_file 1.72 0.10] ngspice-2 0 3.0 "ratio 3.0"]
} 1
test listed-2 {ratio 0.3 where 1.72 is listed fails} {
    string match "ngspice-2 leaves its listed figure*now 0.3*" [uxel::listed::verdict [listed_file 1.72 0.10] ngspice-2 0 0.3 "ratio 0.3"]
} 1
test listed-3 {ratio 1.75 where 1.72 is listed: a listed miss, no failure} {
    uxel::listed::verdict [listed_file 1.72 0.10] ngspice-2 0 1.75 "ratio 1.75"
} ok
test listed-4 {just inside and just outside 10 % of 1.72 (1.891, 1.893)} {
    list [uxel::listed::verdict [listed_file 1.72 0.10] ngspice-2 0 1.891 x] \
        [string match "*leaves*" [uxel::listed::verdict [listed_file 1.72 0.10] ngspice-2 0 1.893 x]]
} {ok 1}
test listed-5 {a listed test back in its band fails until its line is taken off} {
    string match "*is a listed miss but passes*take it off*" [uxel::listed::verdict [listed_file 1.72 0.10] ngspice-2 1 1.2 "ratio 1.2"]
} 1
test listed-6 {a test not listed: in band ok, out of band fails} {
    list [uxel::listed::verdict [listed_file 1.72 0.10] other 1 1.0 x] [uxel::listed::verdict [listed_file 1.72 0.10] other 0 3.0 x]
} {ok {out of band: x}}
test listed-7 {a line without its tolerance fails} -body {
    set path [file join $root build tests runs toggle listed bad1.txt]
    uxel::bench::write_file $path "ngspice-2  1.72  the hand estimate\n"
    fails {uxel::listed::read $path} "*tolerance 'the' is not a number*"
} -result ok
test listed-8 {a tolerance of 1 or more fails} -body {
    set path [file join $root build tests runs toggle listed bad2.txt]
    uxel::bench::write_file $path "ngspice-2  1.72  1.5  the hand estimate\n"
    fails {uxel::listed::read $path} "*tolerance 1.5 is not a fraction*"
} -result ok
test listed-9 {a name listed twice fails} -body {
    set path [file join $root build tests runs toggle listed bad3.txt]
    uxel::bench::write_file $path "ngspice-2  1.72  0.1  a\nngspice-2  1.8  0.1  b\n"
    fails {uxel::listed::read $path} "*ngspice-2 listed twice*"
} -result ok
test listed-10 {a missing list fails} {
    fails {uxel::listed::verdict [file join $cases no_such_list.txt] ngspice-2 1 1.0 x} "*no_such_list.txt missing*"
} ok
test listed-11 {the committed list reads} {
    dict keys [uxel::listed::read [file join $cases toggle_listed_misses.txt]]
} ngspice-2

# ---- Real ngspice: the extracted cells ------------------------------------------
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

# Run folders under build/tests/runs (kept for a look after a failure)
set rundir [file join $root build tests runs toggle]
file delete -force [file join $rundir probe] [file join $rundir search] [file join $rundir compare] \
    [file join $rundir xreal] [file join $rundir main]

test ngspice-1 {one real probe of the extracted uxel_lsup_x1 at typical, 1 GHz: reached} -body {
    set r [uxel::toggle::probe uxel_lsup_x1 $typ [file join $rundir probe] [extracted_netlist] wrdata 1e9]
    list [lindex $r 0] [expr {[dict get [lindex $r 1] worst_max] > 3.2}] [expr {[dict get [lindex $r 1] worst_min] < 0.1}] \
        [expr {[dict get [lindex $r 1] crossings] >= 34}]
} -result {reached 1 1 1}

# The bench's search of uxel_lsup_x1 at typical, once, kept for the tests below
proc lsup_search {} {
    global lsup_search_result rundir typ
    if {![info exists lsup_search_result]} {
        set probe [list uxel::toggle::probe uxel_lsup_x1 $typ [file join $rundir search] [extracted_netlist] wrdata]
        set lsup_search_result [uxel::toggle::search $probe $uxel::toggle::lo_default $uxel::toggle::hi_default $uxel::toggle::nbisect_default]
    }
    return $lsup_search_result
}

# The measured toggle rate against the hand estimate from the measured delay and
# slew (uxel::toggle::estimate): it must lie within 0.6x to 1.6x, a band that a
# factor of 2 either way leaves.
test ngspice-2 {the toggle rate of uxel_lsup_x1 at typical lies within 0.6x to 1.6x of the hand estimate} -body {
    uxel::bench::set_netlist uxel_lsup_x1 [extracted_netlist]
    uxel::bench::set_netlist uxel_isoand_x1 [extracted_netlist uxel_isoand_x1]
    set cmp [uxel::compare::run $typ [file join $rundir compare]]
    set est [uxel::toggle::estimate [dict get $cmp cells uxel_lsup_x1 figures]]
    set s [lsup_search]
    set ratio [expr {[dict get $s rate] / $est}]
    uxel::listed::verdict [file join $cases toggle_listed_misses.txt] ngspice-2 [expr {$ratio >= 0.6 && $ratio <= 1.6}] $ratio \
        [format "measured %.0f MHz (resolution %.1f MHz), estimate %.0f MHz, ratio %.2f" \
            [expr {[dict get $s rate] / 1e6}] [expr {[dict get $s resolution] / 1e6}] [expr {$est / 1e6}] $ratio]
} -cleanup {
    uxel::bench::clear_netlists
} -result ok

# The second simulation on the real cell: at the search's rate it agrees; at a
# rate 10 % under it (a search stopping short) its 1.02x point is reached.
test xreal-1 {the second simulation agrees with the search on uxel_lsup_x1 at typical} -body {
    set s [lsup_search]
    set x [uxel::toggle::crosscheck [list uxel::toggle::probe uxel_lsup_x1 $typ [file join $rundir xreal] [extracted_netlist] raw] [dict get $s rate]]
    list [dict get $x agree] [dict get $x reason]
} -result {1 {}}
test xreal-2 {a rate 10 % under the search's is caught by the second simulation} -body {
    set s [lsup_search]
    set x [uxel::toggle::crosscheck [list uxel::toggle::probe uxel_lsup_x1 $typ [file join $rundir xreal] [extracted_netlist] raw] \
        [expr {0.9 * [dict get $s rate]}]]
    list [dict get $x agree] [string match "*1.02x*is reached*" [dict get $x reason]]
} -result {0 1}

# ---- The bench's command line, real runs -------------------------------------------
# Runs benches/toggle.tcl as make bench and signoff do; returns {status output}.
proc toggle_cmd {args} {
    global root
    set rc [catch {exec env PDK_ROOT=[uxel::bench::pdk_root] tclsh [file join $root benches toggle.tcl] {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        return [list [lindex $code 2] $out]
    }
    return [list 0 $out]
}
test main-1 {a missing netlist ends the bench with status 1, naming it, and no figure} -body {
    lassign [toggle_cmd uxel_lsup_x1 -corner $typ -dir [file join $rundir main m1] -netlist [file join $cases no_such_netlist.spice]] rc out
    list $rc [string match "*ERROR: *no_such_netlist.spice missing*" $out] [regexp {rate_mhz\s*=} $out]
} -result {1 1 0}
test main-2 {an ngspice error ends the bench with status 1, quoting ngspice} -body {
    set bad [file join $rundir main garbled.spice]
    uxel::bench::write_file $bad [string map {sg13_hv_nmos sg13_hv_nmosx} [uxel::bench::read_file [extracted_netlist uxel_lsdn_x1]]]
    lassign [toggle_cmd uxel_lsdn_x1 -corner $typ -dir [file join $rundir main m2] -netlist $bad] rc out
    list $rc [string match "*ERROR: search failed: probe at the low end*ngspice*" $out] [regexp {rate_mhz\s*=} $out]
} -result {1 1 0}
test main-3 {the range's high end reached (1 GHz, uxel_lsdn_x1 at typical): status 1, no end as the figure} -body {
    lassign [toggle_cmd uxel_lsdn_x1 -corner $typ -dir [file join $rundir main m3] -range 50e6 1e9 -probes 1] rc out
    list $rc [string match "*the range misses: the high end 1e+09 Hz is reached*" $out] [regexp {rate_mhz\s*=} $out]
} -result {1 1 0}
test main-4 {the range's low end not reached (2 GHz, uxel_lsdn_x1 at typical): status 1, no figure} -body {
    lassign [toggle_cmd uxel_lsdn_x1 -corner $typ -dir [file join $rundir main m4] -range 2e9 2.9e9 -probes 1] rc out
    list $rc [string match "*the range misses: the low end 2e+09 Hz is not reached*" $out] [regexp {rate_mhz\s*=} $out]
} -result {1 1 0}
test main-5 {without -corner and outside signoff: status 1, naming the variable} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    try {
        lassign [toggle_cmd uxel_lsdn_x1] rc out
    } finally {
        array set ::env $saved
    }
    list $rc [string match "*SIGNOFF_CORNER is not set*" $out]
} -result {1 1}
test main-6 {a bad option: status 2} -body {
    lindex [toggle_cmd uxel_lsdn_x1 -corners $typ] 0
} -result 2
test main-7 {under signoff: uxel_lsdn_x1 at typical prints its figure, between 900 MHz and 2.9 GHz} -body {
    set dir [file join $rundir main m7]
    file mkdir $dir
    set header [file join $dir header.spice]
    uxel::bench::write_file $header "[uxel::bench::header $typ]\n"
    set c [uxel::bench::corner $typ]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER $typ SIGNOFF_PROCESS [dict get $c process] SIGNOFF_VDD [dict get $c vdd] \
        SIGNOFF_VDDH [dict get $c vddh] SIGNOFF_TEMP 25 SIGNOFF_HEADER $header SIGNOFF_DIR $dir \
        SIGNOFF_NETLIST [extracted_netlist uxel_lsdn_x1]]
    try {
        lassign [toggle_cmd uxel_lsdn_x1] rc out
    } finally {
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    set n [regexp -all -line {^rate_mhz = ([0-9.]+)$} $out -> mhz]
    list $rc $n [expr {$mhz > 900 && $mhz < 2900}] [regexp "\\.include [string map {. \\.} $header]" \
        [uxel::bench::read_file [lindex [glob [file join $dir toggle_uxel_lsdn_x1 f*.cir]] 0]]]
} -result {0 1 1 1}

cleanupTests
