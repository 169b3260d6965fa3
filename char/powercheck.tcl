# ============================================================================
# powercheck.tcl: second simulation of one internal-power point
# ============================================================================

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval uxel::powercheck {
    # Largest deviation from the char result, a fraction of its value. The
    # point's rise and fall energies must differ by more than twice this, so
    # that a result with the edges swapped cannot pass.
    variable tolerance 0.01
    variable max_step  10e-12
}

# ---- Inputs ----------------------------------------------------------------

# The result of char/char.tcl for CELLNAME at CORNER: status ok, this cell and
# corner, its leakage, and for each arc both energy tables over the arc's own
# index, all numbers. Anything else fails.
proc uxel::powercheck::read_char {path cellname corner} {
    set r [uxel::bench::read_result $path]
    foreach {k v} [list status ok cell $cellname corner $corner] {
        if {![dict exists $r $k] || [dict get $r $k] ne $v} { error "$path: $k is not $v" }
    }
    foreach k {arcs leakage} {
        if {![dict exists $r $k]} { error "$path: no $k" }
    }
    dict for {when p} [dict get $r leakage] { uxel::bench::number $p "$path: leakage $when" }
    if {[llength [dict get $r arcs]] == 0} { error "$path: no arc" }
    foreach arc [dict get $r arcs] {
        if {[catch {dict size $arc}]} { error "$path: an arc does not parse" }
        foreach k {pin out sense slews loads tables} {
            if {![dict exists $arc $k]} { error "$path: an arc has no $k" }
        }
        set what "$path: [dict get $arc pin]->[dict get $arc out]"
        foreach axis {slews loads} {
            foreach x [dict get $arc $axis] { uxel::bench::number $x "$what $axis" }
        }
        foreach name {rise_energy fall_energy} {
            if {![dict exists $arc tables $name]} { error "$what: no $name" }
            set rows [dict get $arc tables $name]
            if {[llength $rows] != [llength [dict get $arc slews]]} {
                error "$what $name: [llength $rows] rows, not one a slew"
            }
            foreach row $rows {
                if {[llength $row] != [llength [dict get $arc loads]]} {
                    error "$what $name: a row of [llength $row] values, not one a load"
                }
                foreach x $row { uxel::bench::number $x "$what $name" }
            }
        }
    }
    return $r
}

# ---- Point -----------------------------------------------------------------

# The point of R where the rise and fall energies differ most, relative to the
# larger of the two; the first one on a tie. The difference must exceed twice
# the tolerance. Returns a dict: pin, out, slew, load, rise, fall, difference.
proc uxel::powercheck::pick {r} {
    variable tolerance
    set best {}
    foreach arc [dict get $r arcs] {
        set t [dict get $arc tables]
        foreach slew [dict get $arc slews] si [lsearch -all [dict get $arc slews] *] {
            foreach load [dict get $arc loads] li [lsearch -all [dict get $arc loads] *] {
                set rise [lindex [dict get $t rise_energy] $si $li]
                set fall [lindex [dict get $t fall_energy] $si $li]
                set larger [expr {max(abs($rise), abs($fall))}]
                if {$larger == 0} { continue }
                set d [expr {abs($rise - $fall) / $larger}]
                if {$best eq "" || $d > [dict get $best difference]} {
                    set best [dict create pin [dict get $arc pin] out [dict get $arc out] \
                        slew $slew load $load rise $rise fall $fall difference $d]
                }
            }
        }
    }
    if {$best eq ""} { error "no point with an energy other than 0" }
    if {[dict get $best difference] <= 2 * $tolerance} {
        error [format "rise and fall energies differ by at most %.2f %%, not more than twice the tolerance of %.2f %%,\
            so swapped edges would pass" [expr {100 * [dict get $best difference]}] [expr {100 * $tolerance}]]
    }
    return $best
}

# The run of POINT: its arc's pin, output, sense and side state, slew and load,
# and the half period HALF (s). SIDE is the side state's index in the arc's
# sides; without it an arc with more than one side state fails, because the
# energy could come from any of them.
proc uxel::powercheck::run_of {cellname point half {side ""}} {
    foreach arc [uxel::char::arcs $cellname] {
        if {[dict get $arc pin] ne [dict get $point pin] || [dict get $arc out] ne [dict get $point out]} { continue }
        set sides [dict get $arc sides]
        if {$side eq "" && [llength $sides] != 1} {
            error "$cellname [dict get $arc pin]->[dict get $arc out]: [llength $sides] side states, not one"
        }
        if {$side eq ""} { set side 0 }
        if {![string is integer -strict $side] || $side < 0 || $side >= [llength $sides]} {
            error "$cellname [dict get $arc pin]->[dict get $arc out]: no side state '$side'"
        }
        # the half period as the deck's parameter holds it
        set half [expr {double([format %.6e $half])}]
        return [dict create pin [dict get $arc pin] out [dict get $arc out] sense [dict get $arc sense] \
            side [lindex $sides $side] slew [dict get $point slew] load [dict get $point load] half $half]
    }
    error "$cellname has no arc [dict get $point pin]->[dict get $point out]"
}

# The side state and half period that the characterisation used at POINT of
# result R, from its arc's origin tables. Both edges must come from one run, since the
# second simulation repeats one. Returns {side half}.
proc uxel::powercheck::recorded_run {r point} {
    foreach arc [dict get $r arcs] {
        if {[dict get $arc pin] ne [dict get $point pin] || [dict get $arc out] ne [dict get $point out]} { continue }
        set si [lsearch -exact [dict get $arc slews] [dict get $point slew]]
        set li [lsearch -exact [dict get $arc loads] [dict get $point load]]
        set got {}
        foreach edge {rise fall} {
            foreach what {side half} {
                if {![dict exists $arc origin ${edge}_$what]} {
                    error "the result records no ${edge}_$what of its runs"
                }
                set v [lindex [dict get $arc origin ${edge}_$what] $si $li]
                if {$what eq "half"} { set v [uxel::bench::number $v "${edge}_half"] }
                dict set got $edge $what $v
            }
        }
        if {[dict get $got rise] ne [dict get $got fall]} {
            error "rise and fall at the point come from different runs ([dict get $got rise], [dict get $got fall])"
        }
        return [list [dict get $got rise side] [dict get $got rise half]]
    }
    error "the result has no arc [dict get $point pin]->[dict get $point out]"
}

# ---- Deck ------------------------------------------------------------------

# The vectors of the raw file, as ngspice names them: time, the moving pin, the
# output and each supply's current.
proc uxel::powercheck::vectors {cellname corner run} {
    set out [list time v([string tolower [dict get $run pin]]) v([string tolower [dict get $run out]])]
    foreach {s -} [uxel::char::supplies $cellname $corner] { lappend out i(v[string tolower $s]) }
    return $out
}

# The characterisation's circuit at RUN's point, one transient over both input
# edges with a fixed step cap, every vector written to RAWFILE in ASCII.
proc uxel::powercheck::deck {cellname corner netlist run rawfile} {
    variable max_step
    dict with run {}
    set lines [list [uxel::char::circuit $cellname $corner $netlist "powercheck $cellname $corner"]]
    lappend lines [format ".tran 1p %.9e 0 %.3e" [expr {$uxel::char::t_start + 2 * $half}] $max_step]

    # input levels: the moving pin swings, the others hold the side state
    set control [list .control "set num_threads=1" "set rndseed=1"]
    foreach p [uxel::registry::get $cellname inputs] {
        set v [uxel::char::pin_volts $cellname $corner $p]
        if {$p eq $pin} {
            lappend control "alterparam lo_$p=0" "alterparam hi_$p=$v"
        } else {
            set level [expr {[dict get $side $p] ? $v : 0}]
            lappend control "alterparam lo_$p=$level" "alterparam hi_$p=$level"
        }
    }
    lappend control "alterparam slew=[format %.6e [expr {$slew * 1e-9}]]" \
        "alterparam cload=[format %.6e [expr {$load * 1e-12}]]" \
        "alterparam half=[format %.6e $half]" reset run \
        "set filetype=ascii" "write $rawfile [join [lrange [vectors $cellname $corner $run] 1 end] { }]" \
        quit .endc .end
    return "[join [concat $lines $control] \n]\n"
}

# ---- Energies --------------------------------------------------------------

# The integral of Y over T from FROM to TO by the trapezoid rule, the ends
# interpolated. A wave that does not cover FROM to TO fails.
proc uxel::powercheck::integral {t y from to} {
    if {[lindex $t 0] > $from || [lindex $t end] < $to * (1 - 1e-9)} {
        error [format "the wave runs from %.6e s to %.6e s, not over %.6e s to %.6e s" \
            [lindex $t 0] [lindex $t end] $from $to]
    }
    set sum 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set t0 [lindex $t $i-1]
        set t1 [lindex $t $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} { continue }
        set y0 [lindex $y $i-1]
        set y1 [lindex $y $i]
        set ya [expr {$y0 + ($y1 - $y0) * ($a - $t0) / ($t1 - $t0)}]
        set yb [expr {$y0 + ($y1 - $y0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + ($ya + $yb) / 2 * ($b - $a)}]
    }
    return $sum
}

# The internal energy (pJ) of each output edge of RUN from the raw file RAWTEXT:
# the power of the supplies over each half period, less the leakage in R of the
# states before and after the input's 50 % point, less the load's C V^2 on the
# output's rise. Which edge a half period holds is read from OUT. Returns a dict:
# rise, fall and settled (0 when OUT ends a half period off its rail, or has not
# crossed half its swing).
proc uxel::powercheck::energies {cellname corner r run rawtext} {
    set t_start $uxel::char::t_start
    set tol     $uxel::char::settle_tol
    dict with run {}
    set columns [uxel::bench::parse_raw $rawtext [vectors $cellname $corner $run]]
    set t [lindex $columns 0]
    set vout [lindex $columns 2]

    # supply power
    set power [lrepeat [llength $t] 0.0]
    foreach {s v} [uxel::char::supplies $cellname $corner] current [lrange $columns 3 end] {
        set power [lmap p $power i $current {expr {$p - $v * $i}}]
    }

    # leakage of the states before and after the rising input
    set leak [dict get $r leakage]
    set low  [uxel::char::when [uxel::char::order $cellname [dict merge $side [dict create $pin 0]]]]
    set high [uxel::char::when [uxel::char::order $cellname [dict merge $side [dict create $pin 1]]]]
    foreach state [list $low $high] {
        if {![dict exists $leak $state]} { error "the result has no leakage for state '$state'" }
    }
    set p_low  [dict get $leak $low]
    set p_high [dict get $leak $high]

    set vo   [uxel::char::pin_volts $cellname $corner $out]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set t2   [expr {$t_start + $half}]
    set result [dict create settled 1]
    foreach {from to before after} [list $t_start $t2 $p_low $p_high $t2 [expr {$t2 + $half}] $p_high $p_low] {
        set e [integral $t $power $from $to]
        set v0 [uxel::bench::value_at $t $vout $from]
        set v1 [uxel::bench::value_at $t $vout [expr {min($to, [lindex $t end])}]]
        if {$v1 - $v0 > 0.5 * $vo} {
            set edge rise
            set off [expr {$vo - $v1}]
        } elseif {$v0 - $v1 > 0.5 * $vo} {
            set edge fall
            set off $v1
        } else {
            return [dict create settled 0]
        }
        if {$off > $tol * $vo} { dict set result settled 0 }
        set e [expr {$e - $before * $ramp / 2 - $after * ($half - $ramp / 2)}]
        if {$edge eq "rise"} { set e [expr {$e - $load * 1e-12 * $vo * $vo}] }
        if {[dict exists $result $edge]} { error "$out makes two ${edge}s, not one of each" }
        dict set result $edge [expr {$e * 1e12}]
    }
    return $result
}

# ---- Judgement -------------------------------------------------------------

# The second simulation's energies M against the result's at POINT. Returns a
# dict: pass (0 or 1), rows ({edge char second deviation} each) and misses.
proc uxel::powercheck::judge {point m} {
    variable tolerance
    set rows {}
    set misses {}
    foreach edge {rise fall} {
        set c [dict get $point $edge]
        set s [dict get $m $edge]
        if {$c == 0} {
            lappend misses "$edge: the result's energy is 0"
            lappend rows [list $edge $c $s -]
            continue
        }
        set dev [expr {($s - $c) / abs($c)}]
        lappend rows [list $edge $c $s $dev]
        if {abs($dev) > $tolerance} {
            lappend misses [format "%s: the second simulation gives %.6g pJ, the result %.6g pJ (%+.3f %%, tolerance %.2f %%)" \
                $edge $s $c [expr {100 * $dev}] [expr {100 * $tolerance}]]
        }
    }
    return [dict create pass [expr {[llength $misses] == 0}] rows $rows misses $misses]
}

# ---- Run -------------------------------------------------------------------

# Picks the point in the result R and runs the deck in DIR with the side state
# and half period that the characterisation recorded there. Its output settled
# then, so an unsettled one now fails. Returns {point run judgement}.
proc uxel::powercheck::check {cellname corner r netlist dir} {
    set point [pick $r]
    lassign [recorded_run $r $point] side half
    set run [run_of $cellname $point $half $side]

    set name powercheck
    set raw [file join $dir $name.raw]
    file delete -force $raw
    set log [uxel::bench::run_ngspice $dir $name [deck $cellname $corner $netlist $run $name.raw]]
    uxel::bench::check_log $log 1
    set m [energies $cellname $corner $r $run [uxel::bench::read_file $raw]]
    if {![dict get $m settled]} {
        error "OUT has not settled within the recorded half period of [format %.4g [expr {$half * 1e9}]] ns"
    }
    return [list $point $run [judge $point $m]]
}

# ---- Command line ----------------------------------------------------------

proc uxel::powercheck::main {argv} {
    variable tolerance
    set usage "usage: tclsh char/powercheck.tcl CELL CORNER -dir DIR ?-netlist PATH?"
    if {[catch {uxel::bench::cell_corner_args $argv $usage} words]} { puts stderr $words; return 2 }
    lassign $words cellname corner opts
    set dir [dict get $opts -dir]
    set what "powercheck $cellname $corner"
    if {[catch {
        uxel::bench::corner $corner
        if {[catch {uxel::registry::get $cellname role}]} { error "unknown cell '$cellname'" }
        set r [read_char [file join $dir $cellname.char] $cellname $corner]
        if {[dict get $opts -netlist] ne ""} { uxel::bench::set_netlist $cellname [dict get $opts -netlist] }
        set rundir [file join $dir powercheck]
        set netlist [lindex [uxel::bench::stage_netlist $cellname $rundir] 0]
        lassign [check $cellname $corner $r $netlist $rundir] point run j
    } msg]} {
        puts "ERROR: $msg"
        puts "$what: FAIL"
        return 1
    }

    puts [format "%s->%s at slew %g ns, load %g pF, half period %.4g ns; rise and fall differ by %.2f %%" \
        [dict get $point pin] [dict get $point out] [dict get $point slew] [dict get $point load] \
        [expr {[dict get $run half] * 1e9}] [expr {100 * [dict get $point difference]}]]
    puts [format "%-6s %12s %16s %10s" edge "char (pJ)" "second (pJ)" deviation]
    foreach row [dict get $j rows] {
        lassign $row edge c s dev
        puts [format "%-6s %12.6g %16.6g %10s" $edge $c $s \
            [expr {$dev eq "-" ? "-" : [format "%+.3f %%" [expr {100 * $dev}]]}]]
    }
    if {![dict get $j pass]} {
        foreach miss [dict get $j misses] { puts "MISS $miss" }
        puts "$what: FAIL"
        return 1
    }
    puts "$what: PASS (tolerance [format %.2f [expr {100 * $tolerance}]] %)"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::powercheck::main $::argv]
}
