# uxel toggle-rate bench (design review R9 and its second review): for an
# up-shifter at a corner, the highest square-wave rate at which OUT still swings
# from <= 10 % to >= 90 % of VDDH in every cycle from the fourth on.
#
# Load: 10 fF. The rule asks for the Liberty's mid load; there is no Liberty yet,
# so 10 fF stands in for it.
#
# A probe is one ngspice run at one rate: NCYCLES + 1 periods of a square wave
# (0 V to VDD, 20-80 % edges of 0.100 ns, as in the comparison bench), time step
# period / 200. The probe's judgement (proc judge) reads:
#   (a) swing: a MAX and a MIN .meas over each cycle 4 .. NCYCLES separately
#       (windows always return a value; no .meas WHEN, which fails above the
#       limit); every one of these cycles needs MIN <= 10 % and MAX >= 90 % of VDDH;
#   (b) crossings: from the waveform ngspice writes (wrdata), exactly one rise and
#       one fall of OUT through 50 % of VDDH in each input cycle 4 .. NCYCLES. The
#       windows are the input's cycles, all shifted by one offset that puts their
#       edges in the widest gap between the crossings' phases, so no crossing sits
#       on a window edge. A latch that answers every second pulse, or a swing that
#       shrinks cycle by cycle, leaves a window without its crossings.
# A probe has three outcomes: reached, not_reached, error. A garbled or cut file,
# a missing or failed .meas, an unparsed line, a non-zero ngspice exit or "error"
# in its output is an error, never "not reached".
#
# The search (proc search) takes the probe as a command prefix. It tries the low
# end of the range first (it must be reached) and the high end (it must not be
# reached), then bisects a fixed count of probes, and returns the last reached
# rate and the resolution (the width of the last interval). An error in any probe,
# or a range that misses on either side, ends the search as a failure.
#
# Usage: tclsh benches/toggle.tcl CORNER CELL OUTDIR ?-netlist CELL=PATH?
#        ?-range LO_HZ HI_HZ? ?-probes N?
# runs in OUTDIR/toggle_CELL/ (one folder a worker), writes
# OUTDIR/toggle_CELL.result, prints the probes and the figure; exit 1 on failure.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval uxel::toggle {
    variable shifters {uxel_lsup_x1 sg13g2_LevelUp}
    variable ncycles 20
    variable first_cycle 4
    variable points_per_period 200
    # Range and probe count: 50 MHz to 2.5 GHz (at 2.5 GHz the 0.167 ns ramps
    # still leave a flat top of 0.033 ns), 12 bisection probes after the two ends:
    # resolution (2.5 GHz - 50 MHz) / 2^12 = 0.60 MHz.
    variable lo_default 50e6
    variable hi_default 2.5e9
    variable nbisect_default 12
}

proc uxel::toggle::sci {x} { return [format %.9e $x] }

# The probe deck: CELL at CORNER, square wave at RATE (Hz), waveform to DATFILE.
proc uxel::toggle::deck {cellname corner_key netlist rate datfile {ncycles {}}} {
    variable first_cycle
    variable points_per_period
    if {$ncycles eq ""} { set ncycles $uxel::toggle::ncycles }
    set c [uxel::bench::corner $corner_key]
    set cc [uxel::bench::cell $cellname]
    if {[dict get $cc out_rail] ne "vddh"} { error "$cellname is no up-shifter" }
    if {![string is double -strict $rate] || $rate <= 0} { error "rate '$rate' is not a positive number" }
    set T [expr {1.0 / $rate}]
    set tr [uxel::bench::ramp_time]
    set pw [expr {$T / 2.0 - $tr}]
    if {$pw <= 0} {
        error "rate [format %.4g $rate] Hz: half period [format %.4g [expr {$T/2}]] s is not longer than the input ramp [format %.4g $tr] s"
    }
    set vdd [dict get $c vdd]
    set vddh [dict get $c vddh]
    set L [list "* uxel toggle probe: $cellname at [dict get $c name], [format %.6g $rate] Hz, load 10 fF"]
    lappend L {*}[uxel::bench::model_lines $corner_key]
    lappend L ".include $netlist"
    lappend L "VDD vdd 0 $vdd" "VDDH vddh 0 $vddh" "VSS vss 0 0"
    lappend L "VIN in 0 PULSE(0 $vdd 0 [sci $tr] [sci $tr] [sci $pw] [sci $T])"
    lappend L [uxel::bench::instance X1 $cellname [dict create IN in OUT out VDD vdd VDDH vddh VSS vss]]
    lappend L "CL out 0 [sci $uxel::bench::cload]"
    lappend L ".tran [sci [expr {$T / $points_per_period}]] [sci [expr {($ncycles + 1) * $T}]]"
    for {set k $first_cycle} {$k <= $ncycles} {incr k} {
        set from [sci [expr {($k - 1) * $T}]]
        set to [sci [expr {$k * $T}]]
        lappend L [format ".meas tran max_c%02d MAX v(out) FROM=%s TO=%s" $k $from $to]
        lappend L [format ".meas tran min_c%02d MIN v(out) FROM=%s TO=%s" $k $from $to]
    }
    lappend L [uxel::bench::control [list "wrdata $datfile v(out)"]]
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

# The waveform ngspice's wrdata writes: lines of exactly two numbers, time and
# v(out), time never going back. Anything else fails.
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

# The judgement of one probe: the ngspice output LOG and the wrdata text DAT of a
# run at PERIOD (s) with NCYCLES cycles at a VDDH of VDDH (V). Returns a dict:
#   outcome     reached | not_reached
#   reason      why not, or "" when reached
#   worst_max, worst_max_cycle   the least MAX of cycles 4..N and its cycle
#   worst_min, worst_min_cycle   the greatest MIN of cycles 4..N and its cycle
# Ties in a worst go to the earlier cycle. Garbled or missing input raises an error.
proc uxel::toggle::judge {log dat vddh period ncycles} {
    variable first_cycle
    foreach {what x} [list VDDH $vddh period $period] {
        if {![string is double -strict $x] || $x <= 0} { error "judge: $what '$x' is not a positive number" }
    }
    if {![string is integer -strict $ncycles] || $ncycles < $first_cycle} {
        error "judge: ncycles '$ncycles' is not a whole number from $first_cycle up"
    }
    uxel::bench::check_log $log
    set m [uxel::bench::parse_measures $log [measure_names $ncycles]]
    lassign [parse_wave $dat] t v
    set T $period
    set tstart [expr {($first_cycle - 1) * $T}]
    set tend [expr {($ncycles + 1) * $T}]
    if {[lindex $t 0] > $tstart} { error "waveform starts at [lindex $t 0] s, after cycle $first_cycle" }
    if {[lindex $t end] < $tend * (1 - 1e-6)} {
        error "waveform ends at [lindex $t end] s, before [format %.6e $tend] s (cut?)"
    }
    set lo_lim [expr {0.1 * $vddh}]
    set hi_lim [expr {0.9 * $vddh}]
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
    # Crossings through 50 %, counted in windows one input cycle long.
    set th [expr {0.5 * $vddh}]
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
    # The reason: the first three failing cycles of each rule.
    set reasons [concat [lrange $swing 0 2] [lrange $count 0 2]]
    set outcome [expr {[llength $reasons] == 0 ? "reached" : "not_reached"}]
    return [dict create outcome $outcome reason [join $reasons "; "] \
        worst_max [lindex $wmax 0] worst_max_cycle [lindex $wmax 1] \
        worst_min [lindex $wmin 0] worst_min_cycle [lindex $wmin 1] \
        crossings [llength $xs]]
}

# The real probe: CELL at CORNER in DIR (the worker's folder) with the netlist
# NETLIST, at RATE (Hz). Returns {reached DETAIL}, {not_reached DETAIL} or
# {error MESSAGE}.
proc uxel::toggle::probe {cellname corner_key dir netlist rate} {
    variable ncycles
    set name [format "f%011.0fHz" $rate]
    set failed [catch {
        set vddh [dict get [uxel::bench::corner $corner_key] vddh]
        set log [uxel::bench::run_ngspice $dir $name [deck $cellname $corner_key $netlist $rate $name.dat]]
        set dat [uxel::bench::read_file [file join $dir $name.dat]]
        judge $log $dat $vddh [expr {1.0 / $rate}] $ncycles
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

# Bisection: the probe command PROBE (called with a rate in Hz appended), the range
# LO .. HI (Hz) and NBISECT probes after the two ends. Returns a dict
#   rate        the last reached rate (Hz)
#   resolution  the width of the last interval (Hz)
#   probes      a list of {rate outcome detail} in the order run
# and raises an error if an end misses or a probe errs; its error code is
# {UXEL_SEARCH PROBES} with the probes run so far.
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

# Hand estimate from the comparison bench's figures (s): the rate at which a half
# period equals, for the slower edge, the delay plus half the output's 10-90 %
# transition, i.e. the time from the input's 50 % crossing until the output has
# passed 90 % (rising) or 10 % (falling):
#     t1090 = t2080 * 0.8 / 0.6                       (a straight edge)
#     f_est = 1 / (2 * max(d_rise + t1090_rise / 2, d_fall + t1090_fall / 2))
# At that rate the input turns just when the output has finished its swing; it
# ignores that the next edge needs the cell's own delay to reach OUT, so the rate
# the probes find can be higher, and it ignores internal nodes that settle after
# OUT, which can make it lower.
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

proc uxel::toggle::main {argv} {
    variable lo_default
    variable hi_default
    variable nbisect_default
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/toggle.tcl CORNER CELL OUTDIR ?-netlist CELL=PATH? ?-range LO HI? ?-probes N?"
        return 2
    }
    lassign $argv corner_key cellname dir
    set lo $lo_default
    set hi $hi_default
    set nb $nbisect_default
    set rest [lrange $argv 3 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest opt]
        switch -- $opt {
            -netlist {
                set rest [lassign $rest val]
                if {![regexp {^([^=]+)=(.+)$} $val -> cn path]} { puts stderr "toggle: bad -netlist '$val'"; return 2 }
                uxel::bench::set_netlist $cn $path
            }
            -range { set rest [lassign $rest lo hi] }
            -probes { set rest [lassign $rest nb] }
            default { puts stderr "toggle: unknown option '$opt'"; return 2 }
        }
    }
    set c [uxel::bench::corner $corner_key]
    if {$cellname ni $uxel::toggle::shifters} { error "toggle: '$cellname' is not one of $uxel::toggle::shifters" }
    set resfile [file join $dir toggle_$cellname.result]
    file delete -force $resfile
    set wdir [file join $dir toggle_$cellname]
    set result [dict create corner $corner_key cell $cellname lo $lo hi $hi nbisect $nb ncycles $uxel::toggle::ncycles]
    set failed [catch {
        lassign [uxel::bench::stage_netlist $cellname $wdir] netlist src mtime
        dict set result netlist [list $src $mtime]
        search [list uxel::toggle::probe $cellname $corner_key $wdir $netlist] $lo $hi $nb
    } s opts]
    puts "toggle rate of $cellname at [dict get $c name], load 10 fF (no Liberty yet: 10 fF stands in for its mid load)"
    if {$failed} {
        set code [dict get $opts -errorcode]
        set probes [expr {[lindex $code 0] eq "UXEL_SEARCH" ? [lindex $code 1] : {}}]
    } else {
        set probes [dict get $s probes]
    }
    puts "| probe | rate (MHz) | outcome | worst MAX (V, cycle) | worst MIN (V, cycle) | reason |"
    puts "|---|---|---|---|---|---|"
    set i 0
    foreach p $probes {
        lassign $p rate outcome detail
        incr i
        if {$outcome eq "error"} {
            puts [format "| %d | %.3f | error | | | %s |" $i [expr {$rate / 1e6}] $detail]
            continue
        }
        puts [format "| %d | %.3f | %s | %.3f (%d) | %.3f (%d) | %s |" $i [expr {$rate / 1e6}] $outcome \
            [dict get $detail worst_max] [dict get $detail worst_max_cycle] \
            [dict get $detail worst_min] [dict get $detail worst_min_cycle] [dict get $detail reason]]
    }
    if {$failed} {
        dict set result status error
        dict set result message $s
        uxel::bench::write_result $resfile $result
        puts "ERROR: $s"
        puts "toggle $cellname at $corner_key: FAILED"
        return 1
    }
    dict set result status ok
    dict set result rate [dict get $s rate]
    dict set result resolution [dict get $s resolution]
    dict set result probes [llength [dict get $s probes]]
    uxel::bench::write_result $resfile $result
    puts [format "toggle rate %.1f MHz (resolution %.2f MHz)" [expr {[dict get $s rate] / 1e6}] [expr {[dict get $s resolution] / 1e6}]]
    puts "toggle $cellname at $corner_key: ok"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::toggle::main $::argv]
}
