# ============================================================================
# toggle.tcl: toggle-rate bench of a level shifter
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval uxel::toggle {
    variable ncycles           20
    variable first_cycle       4
    variable points_per_period 200

    # At 3 GHz the half period equals the input ramp (0.167 ns), so the deck has
    # no rate above that. 2.9 GHz still leaves a flat top of 6 ps. 12 bisection
    # probes after the two ends: resolution (2.9 GHz - 50 MHz) / 2^12 = 0.70 MHz.
    variable lo_default        50e6
    variable hi_default        2.9e9
    variable nbisect_default   12

    # Second simulation: its own deck, ten times finer step, read from the raw file
    variable check_points_per_period 2000
    variable check_under             0.98
    variable check_over              1.02
}

# ---- Decks -----------------------------------------------------------------

# A probe deck: CELL at CORNER, square wave at RATE (Hz). The waveform goes to
# OUTFILE, by wrdata (KIND wrdata, with a MAX and MIN .meas a cycle) or as an
# ASCII raw file (KIND raw, no .meas) at POINTS steps a period.
proc uxel::toggle::deck {cellname corner netlist rate outfile {kind wrdata} {points {}} {ncycles {}}} {
    variable first_cycle
    variable points_per_period
    if {$ncycles eq ""} { set ncycles $uxel::toggle::ncycles }
    if {$points eq ""} { set points $points_per_period }
    set c [uxel::bench::corner $corner]
    set cc [uxel::bench::cell $cellname]
    if {[dict get $cc role] ni {up-shifter down-shifter}} { error "$cellname is no level shifter" }
    if {![string is double -strict $rate] || $rate <= 0} { error "rate '$rate' is not a positive number" }
    set T [expr {1.0 / $rate}]
    set tr [uxel::bench::ramp_time]
    set pw [expr {$T / 2.0 - $tr}]
    if {$pw <= 0} {
        error "rate [format %.4g $rate] Hz: half period [format %.4g [expr {$T/2}]] s is not longer than the input ramp [format %.4g $tr] s"
    }
    set vin [uxel::bench::rail_volts $corner [dict get $cc rails IN]]
    set sci uxel::bench::sci
    set L [list "* uxel toggle probe: $cellname at [dict get $c name], [format %.6g $rate] Hz"]
    lappend L [uxel::bench::header $corner]
    lappend L ".include $netlist"
    lappend L "VDD vdd 0 [dict get $c vdd]" "VDDH vddh 0 [dict get $c vddh]" "VSS vss 0 0"
    lappend L "VIN in 0 PULSE(0 $vin 0 [$sci $tr] [$sci $tr] [$sci $pw] [$sci $T])"
    lappend L [uxel::bench::instance X1 $cellname [dict create IN in OUT out VDD vdd VDDH vddh VSS vss]]
    lappend L "CL out 0 [$sci [uxel::bench::load $cellname]]"
    set step [$sci [expr {$T / $points}]]
    set stop [$sci [expr {($ncycles + 1) * $T}]]
    switch -- $kind {
        wrdata {
            lappend L ".tran $step $stop"
            for {set k $first_cycle} {$k <= $ncycles} {incr k} {
                set from [$sci [expr {($k - 1) * $T}]]
                set to [$sci [expr {$k * $T}]]
                lappend L [format ".meas tran max_c%02d MAX v(out) FROM=%s TO=%s" $k $from $to]
                lappend L [format ".meas tran min_c%02d MIN v(out) FROM=%s TO=%s" $k $from $to]
            }
            lappend L [uxel::bench::control [list "wrdata $outfile v(out)"]]
        }
        raw {
            lappend L ".tran $step $stop 0 $step"
            lappend L [uxel::bench::control [list "set filetype=ascii" "write $outfile v(out)"]]
        }
        default { error "deck kind '$kind'" }
    }
    return "[join $L \n]\n"
}

proc uxel::toggle::measure_names {ncycles} {
    variable first_cycle
    set names {}
    for {set k $first_cycle} {$k <= $ncycles} {incr k} {
        lappend names [format max_c%02d $k] [format min_c%02d $k]
    }
    return $names
}

# ---- Waveforms -------------------------------------------------------------

# The waveform wrdata writes: lines of exactly two numbers, time and v(out),
# time never going back. Anything else fails.
proc uxel::toggle::parse_wave {text} {
    set t {}
    set v {}
    set n 0
    set last -inf
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { error "waveform line $n: [llength $fields] fields, not 2" }
        set tt [uxel::bench::number [lindex $fields 0] "waveform line $n, time"]
        set vv [uxel::bench::number [lindex $fields 1] "waveform line $n, v(out)"]
        if {$tt < $last} { error "waveform line $n: time goes back" }
        set last $tt
        lappend t $tt
        lappend v $vv
    }
    if {[llength $t] < 2} { error "waveform: fewer than 2 points" }
    return [list $t $v]
}

# The ASCII raw file of the second simulation: time and v(out)
proc uxel::toggle::parse_raw {text} {
    return [uxel::bench::parse_raw $text {time v(out)}]
}

# MAX and MIN of the wave over each cycle 4 .. NCYCLES of PERIOD, from its samples
# and its values at the cycle's ends
proc uxel::toggle::cycle_extremes {t v period ncycles} {
    variable first_cycle
    set out [dict create]
    for {set k $first_cycle} {$k <= $ncycles} {incr k} {
        set a [expr {($k - 1) * $period}]
        set b [expr {$k * $period}]
        set mx [uxel::bench::value_at $t $v $a]
        set mn $mx
        foreach x [list [uxel::bench::value_at $t $v $b]] { set mx [expr {max($mx, $x)}]; set mn [expr {min($mn, $x)}] }
        foreach tt $t vv $v {
            if {$tt > $a && $tt < $b} { set mx [expr {max($mx, $vv)}]; set mn [expr {min($mn, $vv)}] }
        }
        dict set out [format max_c%02d $k] $mx
        dict set out [format min_c%02d $k] $mn
    }
    return $out
}

# Crossings through TH: a list of {time rise|fall}; a sample counts as high from
# TH up. Times by linear interpolation.
proc uxel::toggle::crossings {t v th} {
    set out {}
    set prev [expr {[lindex $v 0] >= $th}]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set vi [lindex $v $i]
        set now [expr {$vi >= $th}]
        if {$now != $prev} {
            set t0 [lindex $t [expr {$i - 1}]]
            set v0 [lindex $v [expr {$i - 1}]]
            set t1 [lindex $t $i]
            set tc [expr {$vi == $v0 ? $t1 : $t0 + ($th - $v0) * ($t1 - $t0) / ($vi - $v0)}]
            lappend out [list $tc [expr {$now ? "rise" : "fall"}]]
            set prev $now
        }
    }
    return $out
}

# The window offset in [0, T): the middle of the widest gap between the phases
# (time mod T) of the crossings TIMES. Ties go to the first gap in phase order.
proc uxel::toggle::window_offset {times T} {
    if {[llength $times] == 0} { return 0.0 }
    set ph {}
    foreach tc $times { lappend ph [expr {fmod($tc, $T)}] }
    set ph [lsort -real $ph]
    set n [llength $ph]
    set best -1.0
    set off 0.0
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $ph $i]
        set b [expr {$i + 1 < $n ? [lindex $ph [expr {$i + 1}]] : [lindex $ph 0] + $T}]
        if {$b - $a > $best} {
            set best [expr {$b - $a}]
            set off [expr {fmod(($a + $b) / 2.0, $T)}]
        }
    }
    return $off
}

# ---- Judgement -------------------------------------------------------------

# One probe judged from the extremes M (max_cNN, min_cNN) and the wave T, V of a
# run at PERIOD with NCYCLES cycles, OUT's rail at VRAIL volts. Returns a dict:
# outcome (reached, not_reached), reason, worst_max and worst_min with their
# cycles (ties to the earlier cycle), crossings.
#
# Swing: every cycle 4 .. NCYCLES needs MIN <= 10 % and MAX >= 90 % of the rail.
# Crossings: exactly one rise and one fall through 50 % in each input cycle. The
# windows are the input's cycles, all shifted by one offset into the widest gap
# between the crossings' phases, so no crossing sits on a window edge. A latch
# that answers every second pulse leaves a window without its crossings.
proc uxel::toggle::judge_cycles {m t v vrail period ncycles} {
    variable first_cycle
    set T $period
    set tstart [expr {($first_cycle - 1) * $T}]
    set tend [expr {($ncycles + 1) * $T}]
    if {[lindex $t 0] > $tstart} { error "waveform starts at [lindex $t 0] s, after cycle $first_cycle" }
    if {[lindex $t end] < $tend * (1 - 1e-6)} {
        error "waveform ends at [lindex $t end] s, before [format %.6e $tend] s (cut?)"
    }
    set lo_lim [expr {0.1 * $vrail}]
    set hi_lim [expr {0.9 * $vrail}]
    set swing {}
    set wmax {}
    set wmin {}
    for {set k $first_cycle} {$k <= $ncycles} {incr k} {
        set mx [dict get $m [format max_c%02d $k]]
        set mn [dict get $m [format min_c%02d $k]]
        if {$wmax eq "" || $mx < [lindex $wmax 0]} { set wmax [list $mx $k] }
        if {$wmin eq "" || $mn > [lindex $wmin 0]} { set wmin [list $mn $k] }
        if {$mx < $hi_lim} { lappend swing [format "cycle %d: MAX %.4f V < %.4f V" $k $mx $hi_lim] }
        if {$mn > $lo_lim} { lappend swing [format "cycle %d: MIN %.4f V > %.4f V" $k $mn $lo_lim] }
    }

    # crossings through 50 %
    set th [expr {0.5 * $vrail}]
    set xs {}
    foreach x [crossings $t $v $th] {
        if {[lindex $x 0] >= $tstart && [lindex $x 0] < $tend} { lappend xs $x }
    }
    set off [window_offset [lmap x $xs {lindex $x 0}] $T]
    set count {}
    for {set k $first_cycle} {$k <= $ncycles} {incr k} {
        set a [expr {($k - 1) * $T + $off}]
        set b [expr {$k * $T + $off}]
        set nr 0
        set nf 0
        foreach x $xs {
            lassign $x tc dir
            if {$tc >= $a && $tc < $b} { if {$dir eq "rise"} { incr nr } else { incr nf } }
        }
        if {$nr != 1 || $nf != 1} {
            lappend count [format "cycle %d: %d rise(s) and %d fall(s) through %.3f V" $k $nr $nf $th]
        }
    }

    # first three failing cycles of each rule
    set reasons [concat [lrange $swing 0 2] [lrange $count 0 2]]
    set outcome [expr {[llength $reasons] == 0 ? "reached" : "not_reached"}]
    return [dict create outcome $outcome reason [join $reasons "; "] \
        worst_max [lindex $wmax 0] worst_max_cycle [lindex $wmax 1] \
        worst_min [lindex $wmin 0] worst_min_cycle [lindex $wmin 1] \
        crossings [llength $xs]]
}

proc uxel::toggle::check_args {vrail period ncycles} {
    variable first_cycle
    foreach {what x} [list rail $vrail period $period] {
        if {![string is double -strict $x] || $x <= 0} { error "judge: $what '$x' is not a positive number" }
    }
    if {![string is integer -strict $ncycles] || $ncycles < $first_cycle} {
        error "judge: ncycles '$ncycles' is not a whole number from $first_cycle up"
    }
}

# A probe from the ngspice output LOG (its .meas lines) and wrdata text DAT
proc uxel::toggle::judge {log dat vrail period ncycles} {
    check_args $vrail $period $ncycles
    uxel::bench::check_log $log
    set m [uxel::bench::parse_measures $log [measure_names $ncycles]]
    lassign [parse_wave $dat] t v
    return [judge_cycles $m $t $v $vrail $period $ncycles]
}

# A probe of the second simulation: the output LOG and the raw file RAW only,
# extremes from the samples
proc uxel::toggle::judge_raw {log raw vrail period ncycles} {
    check_args $vrail $period $ncycles
    uxel::bench::check_log $log
    uxel::bench::parse_measures $log {}
    lassign [parse_raw $raw] t v
    return [judge_cycles [cycle_extremes $t $v $period $ncycles] $t $v $vrail $period $ncycles]
}

# ---- Probes ----------------------------------------------------------------

# One probe of CELL at CORNER in DIR with NETLIST, KIND wrdata (the search) or
# raw (the second simulation), at RATE (Hz). Returns {reached DETAIL},
# {not_reached DETAIL} or {error MESSAGE}.
proc uxel::toggle::probe {cellname corner dir netlist kind rate} {
    variable ncycles
    variable check_points_per_period
    set failed [catch {
        set vrail [uxel::bench::rail_volts $corner [uxel::bench::out_rail $cellname]]
        if {$kind eq "raw"} {
            set name [format "check%011.0fHz" $rate]
            set deck [deck $cellname $corner $netlist $rate $name.raw raw $check_points_per_period]
            set log [uxel::bench::run_ngspice $dir $name $deck]
            judge_raw $log [uxel::bench::read_file [file join $dir $name.raw]] $vrail [expr {1.0 / $rate}] $ncycles
        } else {
            set name [format "f%011.0fHz" $rate]
            set log [uxel::bench::run_ngspice $dir $name [deck $cellname $corner $netlist $rate $name.dat]]
            judge $log [uxel::bench::read_file [file join $dir $name.dat]] $vrail [expr {1.0 / $rate}] $ncycles
        }
    } j]
    if {$failed} { return [list error $j] }
    return [list [dict get $j outcome] $j]
}

# Calls the probe command at RATE; any answer but the three outcomes is an error.
proc uxel::toggle::call_probe {probe rate} {
    if {[catch {uplevel #0 [linsert $probe end $rate]} r]} {
        return [list error "probe raised: $r"]
    }
    if {[catch {llength $r} n] || $n < 1 || [lindex $r 0] ni {reached not_reached error}} {
        return [list error "probe answered '$r', not reached, not_reached or error"]
    }
    return $r
}

# ---- Search ----------------------------------------------------------------

# Bisection with the probe command PROBE (a rate in Hz appended) over LO .. HI,
# NBISECT probes after the two ends. Returns a dict: rate (the last reached),
# resolution (the last interval), probes ({rate outcome detail} in the order run).
# An end that misses or a probe error raises an error with the code
# {UXEL_SEARCH PROBES}, so a range end is never returned as the figure.
proc uxel::toggle::search {probe lo hi nbisect} {
    foreach {what x} [list low $lo high $hi] {
        if {![string is double -strict $x] || $x <= 0} { error "search: $what end '$x' is not a positive rate" }
    }
    if {$lo >= $hi} { error "search: low end $lo Hz is not below high end $hi Hz" }
    if {![string is integer -strict $nbisect] || $nbisect < 1} {
        error "search: probe count '$nbisect' is not a whole number from 1 up"
    }
    set log {}
    set r [call_probe $probe $lo]
    lappend log [list $lo {*}$r]
    switch -- [lindex $r 0] {
        error { throw [list UXEL_SEARCH $log] "search failed: probe at the low end [format %.6g $lo] Hz: [lindex $r 1]" }
        not_reached { throw [list UXEL_SEARCH $log] "search failed: the range misses: the low end [format %.6g $lo] Hz is not reached" }
    }
    set r [call_probe $probe $hi]
    lappend log [list $hi {*}$r]
    switch -- [lindex $r 0] {
        error { throw [list UXEL_SEARCH $log] "search failed: probe at the high end [format %.6g $hi] Hz: [lindex $r 1]" }
        reached { throw [list UXEL_SEARCH $log] "search failed: the range misses: the high end [format %.6g $hi] Hz is reached" }
    }
    for {set i 0} {$i < $nbisect} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        set r [call_probe $probe $mid]
        lappend log [list $mid {*}$r]
        switch -- [lindex $r 0] {
            reached { set lo $mid }
            not_reached { set hi $mid }
            default {
                throw [list UXEL_SEARCH $log] "search failed: probe [expr {$i + 3}] at [format %.6g $mid] Hz: [lindex $r 1]"
            }
        }
    }
    return [dict create rate $lo resolution [expr {$hi - $lo}] probes $log]
}

# The second simulation at RATE x 0.98 and RATE x 1.02 with the probe command
# PROBE: the first must be reached and the second not. Returns a dict: agree (0
# or 1), reason, under and over ({rate outcome detail} each).
proc uxel::toggle::crosscheck {probe rate} {
    variable check_under
    variable check_over
    set out [dict create agree 1 reason ""]
    set bad {}
    foreach {key f want} [list under $check_under reached over $check_over not_reached] {
        set r [expr {$rate * $f}]
        set p [call_probe $probe $r]
        dict set out $key [list $r {*}$p]
        if {[lindex $p 0] eq "error"} {
            lappend bad "second simulation at [format %.6g $r] Hz: [lindex $p 1]"
        } elseif {[lindex $p 0] ne $want} {
            lappend bad "second simulation at ${f}x ([format %.6g $r] Hz) is [lindex $p 0], the search says $want"
        }
    }
    if {[llength $bad] > 0} { dict set out agree 0; dict set out reason [join $bad "; "] }
    return $out
}

# ---- Hand estimate ---------------------------------------------------------

# The rate at which a half period equals, for the slower edge, the delay plus
# half the output's 10-90 % transition (the input turns just as OUT has passed
# 90 % or 10 %). For a straight edge t1090 = t2080 * 0.8 / 0.6. It ignores that
# the next edge needs the cell's own delay again before OUT turns, which lets the
# measured rate lie higher, and internal nodes that settle after OUT.
proc uxel::toggle::estimate {fig} {
    set worst 0.0
    foreach e {rise fall} {
        set d [dict get $fig delay_$e]
        set s [dict get $fig slew_$e]
        foreach {what x} [list delay $d slew $s] {
            if {![string is double -strict $x] || $x <= 0} { error "estimate: $what of the $e edge '$x' is not above 0" }
        }
        set h [expr {$d + 0.5 * $s * 0.8 / 0.6}]
        if {$h > $worst} { set worst $h }
    }
    return [expr {1.0 / (2.0 * $worst)}]
}

# ---- Command line ----------------------------------------------------------

proc uxel::toggle::usage {} {
    return "usage: tclsh benches/toggle.tcl CELL ?-corner NAME -dir DIR? ?-netlist PATH? ?-range LO_HZ HI_HZ? ?-probes N?\n\
(without -corner it runs under signoff, from the SIGNOFF_* variables)"
}

proc uxel::toggle::probe_table {probes} {
    set L [list "| probe | rate (MHz) | outcome | worst MAX (V, cycle) | worst MIN (V, cycle) | reason |" "|---|---|---|---|---|---|"]
    set i 0
    foreach p $probes {
        lassign $p rate outcome detail
        incr i
        if {$outcome eq "error"} {
            lappend L [format "| %d | %.3f | error | | | %s |" $i [expr {$rate / 1e6}] $detail]
            continue
        }
        lappend L [format "| %d | %.3f | %s | %.3f (%d) | %.3f (%d) | %s |" $i [expr {$rate / 1e6}] $outcome \
            [dict get $detail worst_max] [dict get $detail worst_max_cycle] \
            [dict get $detail worst_min] [dict get $detail worst_min_cycle] [dict get $detail reason]]
    }
    return [join $L \n]
}

# Returns the exit status: 0 with the figure printed, 1 on any failure, 2 on a
# bad command line.
proc uxel::toggle::main {argv} {
    variable lo_default
    variable hi_default
    variable nbisect_default
    variable ncycles
    set rest [lassign $argv cellname]
    if {$cellname eq "" || [string match -* $cellname]} { puts stderr [usage]; return 2 }
    set opts [dict create -corner "" -dir "" -netlist "" -range [list $lo_default $hi_default] -probes $nbisect_default]
    while {[llength $rest] > 0} {
        set rest [lassign $rest opt]
        if {![dict exists $opts $opt]} { puts stderr "toggle: unknown option '$opt'\n[usage]"; return 2 }
        if {$opt eq "-range"} {
            if {[llength $rest] < 2} { puts stderr [usage]; return 2 }
            set rest [lassign $rest lo hi]
            dict set opts -range [list $lo $hi]
        } else {
            if {[llength $rest] < 1} { puts stderr [usage]; return 2 }
            set rest [lassign $rest val]
            dict set opts $opt $val
        }
    }
    lassign [dict get $opts -range] lo hi
    set nb [dict get $opts -probes]
    set result [dict create cell $cellname lo $lo hi $hi nbisect $nb ncycles $ncycles status error]
    set resfile ""
    set failed [catch {
        lassign [uxel::bench::bench_place $cellname $opts] corner dir
        dict set result corner $corner
        dict set result run [uxel::bench::run_record "tclsh benches/toggle.tcl [join $argv]"]
        set resfile [file join $dir toggle_$cellname.result]
        file delete -force $resfile
        set wdir [file join $dir toggle_$cellname]
        set c [uxel::bench::cell $cellname]
        puts "toggle rate of $cellname at $corner, input 0 V to [dict get $c rails IN], OUT on [dict get $c rails OUT],\
load [format %.0f [expr {[uxel::bench::load $cellname] * 1e15}]] fF"
        lassign [uxel::bench::stage_netlist $cellname $wdir] netlist src mtime
        dict set result netlist [list $src $mtime]
        set probe [list uxel::toggle::probe $cellname $corner $wdir $netlist]
        if {[catch {search [linsert $probe end wrdata] $lo $hi $nb} s o]} {
            set code [dict get $o -errorcode]
            if {[lindex $code 0] eq "UXEL_SEARCH"} { puts [probe_table [lindex $code 1]] }
            error $s
        }
        puts [probe_table [dict get $s probes]]
        set x [crosscheck [linsert $probe end raw] [dict get $s rate]]
        puts "second simulation (step period / $uxel::toggle::check_points_per_period, raw file):"
        puts [probe_table [list [dict get $x under] [dict get $x over]]]
        dict set result crosscheck [dict create agree [dict get $x agree] \
            under [lrange [dict get $x under] 0 1] over [lrange [dict get $x over] 0 1]]
        if {![dict get $x agree]} { error "the second simulation disagrees: [dict get $x reason]" }
        dict set result rate [dict get $s rate]
        dict set result resolution [dict get $s resolution]
        dict set result probes [llength [dict get $s probes]]
        dict set result status ok
    } msg]
    if {$failed} { return [uxel::bench::bench_failed $result $resfile $msg "toggle $cellname"] }
    uxel::bench::write_result $resfile $result
    puts [format "toggle rate %.1f MHz, resolution %.2f MHz; second simulation agrees" \
        [expr {[dict get $result rate] / 1e6}] [expr {[dict get $result resolution] / 1e6}]]
    puts [format "rate_mhz = %.2f" [expr {[dict get $result rate] / 1e6}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::toggle::main $::argv]
}
