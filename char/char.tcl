# ============================================================================
# char.tcl: characterises one cell at one corner in ngspice
# ============================================================================
#
# tclsh char/char.tcl CELL CORNER -dir DIR ?-netlist PATH?
# Writes DIR/CELL.char, a Tcl dict that char/liberty.tcl turns into Liberty.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches common.tcl]

namespace eval uxel::char {
    # The kit's 7 x 7 index: input slew (ns, 20-80 %) and load (pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # Thresholds as the kit's Liberty: 50 % delays, 20-80 % slews
    variable delay_frac 0.5
    variable slew_low   0.2
    variable slew_high  0.8

    # Runs
    variable t_start    0.2e-9
    variable max_step   10e-12
    variable probe_step 100e-12
    variable probe_half 200e-9
    variable settle_tol 0.01
    variable settle_margin 1.5
    variable retries    3

    # Points added where a table bends: at most this many an axis and arc,
    # where the midpoint of an interval, from a parabola through three grid
    # points, lies further from the straight line than both tolerances.
    variable bend_max     2
    variable bend_rel     0.05
    variable bend_abs_ns  0.002
}

# ---- Arcs ------------------------------------------------------------------

# Every input vector of PINS, as dicts pin -> 0/1, in counting order.
proc uxel::char::vectors {pins} {
    set out {}
    set n [llength $pins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set d [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set d [lindex $pins $i] [expr {($v >> ($n - 1 - $i)) & 1}]
        }
        lappend out $d
    }
    return $out
}

# A Liberty condition for the state VALUES, e.g. "A&!ISO"; "" for no pins.
proc uxel::char::when {values} {
    set terms {}
    dict for {p v} $values { lappend terms [expr {$v ? $p : "!$p"}] }
    return [join $terms &]
}

# The timing arcs of a registry cell: for each output and input, the side states
# (the other inputs) under which the output follows the input, and the sense. An
# input that moves its output both ways in different side states fails.
proc uxel::char::arcs {cellname} {
    set entry [uxel::registry::get $cellname]
    set inputs [dict get $entry inputs]
    set arcs {}
    dict for {out f} [dict get $entry functions] {
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set sides {}
            set senses {}
            foreach side [vectors $others] {
                set low  [uxel::registry::evaluate $f [dict merge $side [dict create $pin 0]]]
                set high [uxel::registry::evaluate $f [dict merge $side [dict create $pin 1]]]
                if {$low == $high} { continue }
                lappend sides $side
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
            if {[llength $sides] == 0} { continue }
            set senses [lsort -unique $senses]
            if {[llength $senses] != 1} {
                error "$cellname: $out is not unate in $pin; the characteriser has no non_unate arcs"
            }
            lappend arcs [dict create pin $pin out $out sense [lindex $senses 0] sides $sides]
        }
    }
    return $arcs
}

# The index of the largest of VALUES (the first one on a tie).
proc uxel::char::worst {values} {
    if {[llength $values] == 0} { error "no value to pick the worst from" }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} { set best $i }
    }
    return $best
}

# ---- Decks -----------------------------------------------------------------

# The supplies of CELLNAME's deck, as {name volts} pairs (VSS is ground).
proc uxel::char::supplies {cellname corner} {
    set out {}
    foreach s [uxel::registry::get $cellname supplies] {
        if {$s eq "VSS"} { continue }
        lappend out $s [uxel::bench::rail_volts $corner $s]
    }
    return $out
}

proc uxel::char::pin_volts {cellname corner pin} {
    return [uxel::bench::rail_volts $corner [dict get [uxel::registry::get $cellname rails] $pin]]
}

# The circuit every run of a cell shares: supplies, one PWL source a pin whose
# levels (lo_PIN, hi_PIN) and timing (slew, half) are parameters, the load on
# each output, and the extracted cell.
proc uxel::char::circuit {cellname corner netlist title} {
    variable t_start
    set entry [uxel::registry::get $cellname]
    set lines [list "* $title" [uxel::bench::header $corner] ".include $netlist"]
    set params [list "slew=1e-10" "cload=1e-15" "half=5e-9"]
    foreach pin [dict get $entry inputs] { lappend params "lo_$pin=0" "hi_$pin=0" }
    lappend lines ".param [join $params { }]" ".param ramp={slew/0.6}"
    foreach {s v} [supplies $cellname $corner] { lappend lines "v[string tolower $s] $s 0 $v" }
    lappend lines "vvss VSS 0 0"
    set t1 $t_start
    foreach pin [dict get $entry inputs] {
        lappend lines [format "v_%s %s 0 pwl(0 {lo_%s} %g {lo_%s} {%g+ramp} {hi_%s} {%g+half} {hi_%s} {%g+half+ramp} {lo_%s})" \
            $pin $pin $pin $t1 $pin $t1 $pin $t1 $pin $t1 $pin]
    }
    foreach out [dict get $entry outputs] { lappend lines "cl_$out $out 0 {cload}" }
    lappend lines "xdut [join [dict get $entry ports] { }] $cellname"
    return [join $lines \n]
}

# The lines of one run K: the parameters, a transient over both input edges and
# its measures, named mK_*. MEASURE is the arc: the moving pin, output and sense,
# the side state, slew (ns), load (pF) and half period (s). Returns {lines names}.
proc uxel::char::run_lines {cellname corner k run step} {
    variable t_start
    variable delay_frac
    variable slew_low
    variable slew_high
    set entry [uxel::registry::get $cellname]
    dict with run {}
    set lines {}
    foreach p [dict get $entry inputs] {
        if {$p eq $pin} {
            set lo 0
            set hi [pin_volts $cellname $corner $p]
        } else {
            set lo [expr {[dict get $side $p] ? [pin_volts $cellname $corner $p] : 0}]
            set hi $lo
        }
        lappend lines "alterparam lo_$p=$lo" "alterparam hi_$p=$hi"
    }
    lappend lines "alterparam slew=[format %.6e [expr {$slew * 1e-9}]]" \
        "alterparam cload=[format %.6e [expr {$load * 1e-12}]]" \
        "alterparam half=[format %.6e $half]" reset
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set t2 [expr {$t_start + $half}]
    set stop [expr {$t2 + $half}]
    lappend lines [format "tran 1p %.6e 0 %.3e" $stop $step]

    set vi [pin_volts $cellname $corner $pin]
    set vo [pin_volts $cellname $corner $out]
    set first  [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    set names {}
    foreach {tag in_edge out_edge from to} [list a rise $first $t_start $t2 b fall $second $t2 $stop] {
        set lo [expr {$out_edge eq "rise" ? $slew_low : $slew_high}]
        set hi [expr {$out_edge eq "rise" ? $slew_high : $slew_low}]
        lappend lines \
            [format "meas tran m%d_d%s trig v(%s) val=%.6g td=%.6e %s=1 targ v(%s) val=%.6g td=%.6e %s=1" \
                $k $tag $pin [expr {$delay_frac * $vi}] $from $in_edge $out [expr {$delay_frac * $vo}] $from $out_edge] \
            [format "meas tran m%d_s%s trig v(%s) val=%.6g td=%.6e %s=1 targ v(%s) val=%.6g td=%.6e %s=1" \
                $k $tag $out [expr {$lo * $vo}] $from $out_edge $out [expr {$hi * $vo}] $from $out_edge] \
            [format "meas tran m%d_v%s find v(%s) at=%.6e" $k $tag $out [expr {$to - 1e-12}]] \
            [format "meas tran m%d_q%s_in integ i(v_%s) from=%.6e to=%.6e" $k $tag $pin $from $to]
        lappend names m${k}_d$tag m${k}_s$tag m${k}_v$tag m${k}_q${tag}_in
        foreach {s -} [supplies $cellname $corner] {
            set sl [string tolower $s]
            lappend lines [format "meas tran m%d_q%s_%s integ i(v%s) from=%.6e to=%.6e" $k $tag $sl $sl $from $to]
            lappend names m${k}_q${tag}_$sl
        }
    }
    return [list $lines $names]
}

# The lines of the leakage runs: one operating point each input vector, with the
# currents of the supplies and of the input sources (gate leakage) printed as
# lkN_SUPPLY and lkN_in_PIN.
proc uxel::char::leakage_lines {cellname corner} {
    set entry [uxel::registry::get $cellname]
    set lines {}
    set names {}
    set n 0
    foreach vec [vectors [dict get $entry inputs]] {
        dict for {p v} $vec {
            set level [expr {$v ? [pin_volts $cellname $corner $p] : 0}]
            lappend lines "alterparam lo_$p=$level" "alterparam hi_$p=$level"
        }
        lappend lines reset op
        foreach {s -} [supplies $cellname $corner] {
            set sl [string tolower $s]
            lappend lines "let lk${n}_$sl = i(v$sl)" "print lk${n}_$sl"
            lappend names lk${n}_$sl
        }
        foreach p [dict get $entry inputs] {
            set pl [string tolower $p]
            lappend lines "let lk${n}_in_$pl = i(v_$p)" "print lk${n}_in_$pl"
            lappend names lk${n}_in_$pl
        }
        incr n
    }
    return [list $lines $names]
}

# A whole deck: the circuit and a control block of RUNS (K -> run dict) at STEP,
# with the leakage runs when LEAKAGE is 1 and EXTRA (K -> lines) after run K.
# Returns {deck names}.
proc uxel::char::deck {cellname corner netlist runs step leakage title {extra {}}} {
    set control [list .control "set num_threads=1" "set rndseed=1"]
    set names {}
    dict for {k run} $runs {
        lassign [run_lines $cellname $corner $k $run $step] l n
        lappend control {*}$l
        lappend names {*}$n
        if {[dict exists $extra $k]} { lappend control {*}[dict get $extra $k] }
    }
    if {$leakage} {
        lassign [leakage_lines $cellname $corner] l n
        lappend control {*}$l
        lappend names {*}$n
    }
    lappend control quit .endc .end
    return [list "[circuit $cellname $corner $netlist $title]\n[join $control \n]\n" $names]
}

# The measures NAMES from ngspice's output TEXT, by name. Any error line, a
# missing measure or one that is not a number fails.
proc uxel::char::measures {text names transient} {
    uxel::bench::check_log $text $transient
    return [uxel::bench::parse_measures $text $names]
}

# Runs a deck in DIR as NAME; returns its measures. A failure names the log
# and quotes its error lines.
proc uxel::char::simulate {dir name deck names transient} {
    set log [file join $dir $name.log]
    if {[catch {uxel::bench::run_ngspice $dir $name $deck} text]} {
        if {[file isfile $log] && [catch {uxel::bench::check_log [uxel::bench::read_file $log] 0} why]} {
            append text ": $why"
        }
        error $text
    }
    if {[catch {measures $text $names $transient} m]} { error "$log: $m" }
    return $m
}

# ---- Probe -----------------------------------------------------------------

# The settling time of each arc's output (s, from the input's 50 % point to
# within settle_tol of its rail) at the smallest and largest load, at the smallest
# slew, on a coarse step. Returns arc index -> {settle_min_load settle_max_load}.
proc uxel::char::probe {cellname corner netlist arcs dir} {
    variable slews
    variable loads
    variable probe_step
    variable probe_half
    variable settle_tol
    variable t_start
    set runs [dict create]
    set k 0
    set map {}
    foreach arc $arcs ai [lsearch -all $arcs *] {
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            dict set runs $k [dict merge $arc [dict create side [lindex [dict get $arc sides] 0] \
                slew [lindex $slews 0] load $load half $probe_half]]
            lappend map $k $ai
            incr k
        }
    }
    # settle times: when the output last crosses into the band around its rail
    set extra [dict create]
    dict for {k run} $runs {
        dict with run {}
        set vo [pin_volts $cellname $corner $out]
        set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
        set lines {}
        set t2 [expr {$t_start + $probe_half}]
        foreach {tag edge from to} [list a $first $t_start $t2 b $second $t2 [expr {$t2 + $probe_half}]] {
            set level [expr {$edge eq "rise" ? 1 - $settle_tol : $settle_tol}]
            lappend lines [format "meas tran m%d_t%s when v(%s)=%.6g %s=last from=%.6e to=%.6e" \
                $k $tag $out [expr {$level * $vo}] $edge $from $to]
        }
        dict set extra $k $lines
    }
    lassign [deck $cellname $corner $netlist $runs $probe_step 0 "char probe $cellname $corner" $extra] text names
    dict for {k -} $runs { lappend names m${k}_ta m${k}_tb }
    set m [simulate $dir probe $text $names 1]

    set out [dict create]
    dict for {k run} $runs {
        set ramp [expr {[dict get $run slew] * 1e-9 / 0.6}]
        set ta [expr {[dict get $m m${k}_ta] - $t_start - $ramp / 2}]
        set tb [expr {[dict get $m m${k}_tb] - $t_start - $probe_half - $ramp / 2}]
        dict lappend out [dict get $map $k] [expr {max($ta, $tb, 0.0)}]
    }
    return $out
}

# The half period of a run: the ramp, and the settling time at this load (a line
# through the probe's two loads) with margin.
proc uxel::char::half_period {settle slew load} {
    variable loads
    variable settle_margin
    lassign $settle s0 s1
    set c0 [lindex $loads 0]
    set c1 [lindex $loads end]
    set s [expr {$s0 + ($s1 - $s0) * ($load - $c0) / ($c1 - $c0)}]
    return [expr {$slew * 1e-9 / 0.6 + 0.3e-9 + $settle_margin * max($s, $s0)}]
}

# ---- Grid ------------------------------------------------------------------

# Whether a run's output lies within settle_tol of its rail at the end of both
# halves: VA after the first input edge, VB after the second (V). An output past
# its rail by more than that has not settled either.
proc uxel::char::settled {sense vo va vb} {
    variable settle_tol
    set first_high [expr {$sense eq "positive_unate"}]
    set ea [expr {abs($first_high ? $vo - $va : $va)}]
    set eb [expr {abs($first_high ? $vb : $vo - $vb)}]
    return [expr {max($ea, $eb) <= $settle_tol * $vo}]
}

# Simulates RUNS (K -> run dict with half); a run whose output has not settled
# by the end of either half is run again with twice the half period, at most
# retries times. Returns K -> {run RUN m MEASURES}, the run as last simulated,
# and, when LEAKAGE is 1, the leakage measures under "leakage".
proc uxel::char::grid_runs {cellname corner netlist runs dir tag {leakage 1}} {
    variable max_step
    variable retries
    set result [dict create]
    set todo $runs
    for {set pass 0} {[dict size $todo] > 0} {incr pass} {
        if {$pass > $retries} {
            error "$cellname $corner: outputs not settled after $retries longer runs (runs [join [dict keys $todo] {, }])"
        }
        lassign [deck $cellname $corner $netlist $todo $max_step $leakage "char $cellname $corner $tag pass $pass"] text names
        set m [simulate $dir ${tag}_$pass $text $names 1]
        if {$leakage} {
            dict set result leakage [dict filter $m key lk*]
            set leakage 0
        }
        set again [dict create]
        dict for {k run} $todo {
            set vo [pin_volts $cellname $corner [dict get $run out]]
            if {![settled [dict get $run sense] $vo [dict get $m m${k}_va] [dict get $m m${k}_vb]]} {
                dict set run half [expr {2 * [dict get $run half]}]
                dict set again $k $run
                continue
            }
            set own [dict create]
            dict for {name value} $m {
                if {[string match m${k}_* $name]} { dict set own [string range $name [string length m${k}_] end] $value }
            }
            dict set result $k [dict create run $run m $own]
        }
        set todo $again
    }
    return $result
}

# Figures of one run: delays and slews (ns) of the output's rise and fall, the
# energy drawn from the supplies on each edge (pJ, less leakage), the input
# charge on each edge (C). LEAK is the supply power (W) before and after the
# rising input edge.
proc uxel::char::figures {cellname corner run m leak} {
    variable t_start
    set supplies [supplies $cellname $corner]
    set rise_first [expr {[dict get $run sense] eq "positive_unate"}]
    set half [dict get $run half]
    set ramp [expr {[dict get $run slew] * 1e-9 / 0.6}]
    lassign $leak p_low p_high
    set f [dict create half $half]
    foreach tag {a b} {
        set e 0.0
        foreach {s v} $supplies {
            set e [expr {$e - $v * [dict get $m q${tag}_[string tolower $s]]}]
        }
        # leakage of the state before and after the input's 50 % point
        set before [expr {$tag eq "a" ? $p_low : $p_high}]
        set after  [expr {$tag eq "a" ? $p_high : $p_low}]
        set e [expr {$e - $before * $ramp / 2 - $after * ($half - $ramp / 2)}]
        set edge [expr {($tag eq "a") == $rise_first ? "rise" : "fall"}]
        dict set f ${edge}_delay [expr {[dict get $m d$tag] * 1e9}]
        dict set f ${edge}_slew  [expr {[dict get $m s$tag] * 1e9}]
        dict set f ${edge}_energy [expr {$e * 1e12}]
        dict set f in_[expr {$tag eq "a" ? "rise" : "fall"}]_charge [dict get $m q${tag}_in]
    }
    return $f
}

# The power (W) that the supplies and the input sources deliver at each input
# vector's operating point, as a dict of "when" strings, from the leakage
# measures; the supplies' alone when INPUTS is 0.
proc uxel::char::leakage {cellname corner m {inputs 1}} {
    set out [dict create]
    set n 0
    foreach vec [vectors [uxel::registry::get $cellname inputs]] {
        set p 0.0
        foreach {s v} [supplies $cellname $corner] {
            set p [expr {$p - $v * [dict get $m lk${n}_[string tolower $s]]}]
        }
        if {$inputs} {
            dict for {pin bit} $vec {
                set v [expr {$bit ? [pin_volts $cellname $corner $pin] : 0}]
                set p [expr {$p - $v * [dict get $m lk${n}_in_[string tolower $pin]]}]
            }
        }
        dict set out [when $vec] $p
        incr n
    }
    return $out
}

# The figures of every run in RESULTS (grid_runs), each with the supplies'
# leakage (LEAKM, the leakage measures) of its states before and after the
# input's rising edge. The input sources' leakage stays out: the energies are
# the supplies' alone.
proc uxel::char::run_figures {cellname corner results leakm} {
    set supply [leakage $cellname $corner $leakm 0]
    set figs [dict create]
    dict for {k r} [dict remove $results leakage] {
        set run [dict get $r run]
        set pl {}
        foreach bit {0 1} {
            set state [dict merge [dict get $run side] [dict create [dict get $run pin] $bit]]
            lappend pl [dict get $supply [when [order $cellname $state]]]
        }
        dict set figs $k [figures $cellname $corner $run [dict get $r m] $pl]
    }
    return $figs
}

# ---- Tables ----------------------------------------------------------------

# Values of TABLE (rows by slew, columns by load) must not fall as the load grows.
proc uxel::char::check_monotonic {what table loads} {
    foreach row $table r [lsearch -all $table *] {
        for {set j 1} {$j < [llength $row]} {incr j} {
            if {[lindex $row $j] < [lindex $row [expr {$j - 1}]]} {
                error "$what falls with load at slew row $r: [lindex $row [expr {$j - 1}]] ns at\
                    [lindex $loads [expr {$j - 1}]] pF, [lindex $row $j] ns at [lindex $loads $j] pF"
            }
        }
    }
}

# Interval midpoints along an axis where a table bends: for each interval, the
# parabola through it and a neighbouring point, against the straight line, at
# the midpoint. Returns {error midpoint} pairs over the tolerances, largest first.
proc uxel::char::bends {axis values} {
    variable bend_rel
    variable bend_abs_ns
    set out {}
    set n [llength $axis]
    for {set i 0} {$i < $n - 1} {incr i} {
        set j [expr {$i == 0 ? 2 : $i - 1}]
        if {$j >= $n} { continue }
        set pts [lsort -real -index 0 [list \
            [list [lindex $axis $i] [lindex $values $i]] \
            [list [lindex $axis $i+1] [lindex $values $i+1]] \
            [list [lindex $axis $j] [lindex $values $j]]]]
        lassign $pts p0 p1 p2
        lassign $p0 x0 y0
        lassign $p1 x1 y1
        lassign $p2 x2 y2
        set xm [expr {([lindex $axis $i] + [lindex $axis $i+1]) / 2.0}]
        set quad [expr {$y0 * ($xm - $x1) * ($xm - $x2) / (($x0 - $x1) * ($x0 - $x2)) +
                        $y1 * ($xm - $x0) * ($xm - $x2) / (($x1 - $x0) * ($x1 - $x2)) +
                        $y2 * ($xm - $x0) * ($xm - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        set line [expr {([lindex $values $i] + [lindex $values $i+1]) / 2.0}]
        set err [expr {abs($quad - $line)}]
        if {$err > $bend_abs_ns && $err > $bend_rel * abs($line)} {
            lappend out [list $err [format %.6g $xm]]
        }
    }
    return [lsort -real -decreasing -index 0 $out]
}

# Points to add on one axis: the bends of every delay and slew table along it,
# the largest error first, at most bend_max. TABLES are lists of rows by slew.
proc uxel::char::added_points {tables axis along} {
    variable bend_max
    set found {}
    foreach t $tables {
        set lines [expr {$along eq "load" ? $t : [transpose $t]}]
        foreach line $lines {
            foreach b [bends $axis $line] {
                lassign $b err x
                if {![dict exists $found $x] || [dict get $found $x] < $err} { dict set found $x $err }
            }
        }
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $found]
    set out {}
    foreach {x err} [lrange $ranked 0 [expr {2 * $bend_max - 1}]] { lappend out $x }
    return [lsort -real $out]
}

proc uxel::char::transpose {rows} {
    set out {}
    for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
        set col {}
        foreach r $rows { lappend col [lindex $r $j] }
        lappend out $col
    }
    return $out
}

# ---- Characterise ----------------------------------------------------------

# The runs of one arc and side state over SLEWS x LOADS, numbered from K0.
proc uxel::char::arc_runs {arc side settle slews loads k0} {
    set runs [dict create]
    set k $k0
    foreach s $slews {
        foreach c $loads {
            dict set runs $k [dict merge $arc [dict create side $side slew $s load $c \
                half [half_period $settle $s $c]]]
            incr k
        }
    }
    return $runs
}

# One arc's tables from the figures of its runs (K -> figures), one side state
# after another; at each point and edge the slowest side state is taken, and
# its index and half period are kept beside the figures (split_runs).
proc uxel::char::tables {arc slews loads figs sidekeys} {
    set t [dict create]
    foreach edge {rise fall} {
        foreach what {delay slew energy side half} { dict set t ${edge}_$what {} }
        foreach s $slews si [lsearch -all $slews *] {
            foreach what {delay slew energy side half} { set row($what) {} }
            foreach c $loads ci [lsearch -all $loads *] {
                set cands {}
                foreach keys $sidekeys { lappend cands [dict get $figs [lindex $keys [expr {$si * [llength $loads] + $ci}]]] }
                set delays {}
                foreach f $cands { lappend delays [dict get $f ${edge}_delay] }
                set side [worst $delays]
                set f [lindex $cands $side]
                foreach what {delay slew energy} { lappend row($what) [dict get $f ${edge}_$what] }
                lappend row(side) $side
                lappend row(half) [expr {[dict exists $f half] ? [dict get $f half] : ""}]
            }
            foreach what {delay slew energy side half} { dict lappend t ${edge}_$what $row($what) }
        }
    }
    return $t
}

# The run behind each point of tables T: the side state (its index in the arc's
# sides) and half period (s) of each edge. Returns {tables origin}.
proc uxel::char::split_runs {t} {
    set origin [dict create]
    foreach edge {rise fall} {
        foreach what {side half} {
            dict set origin ${edge}_$what [dict get $t ${edge}_$what]
            dict unset t ${edge}_$what
        }
    }
    return [list $t $origin]
}

proc uxel::char::characterise {cellname corner dir netlist} {
    variable slews
    variable loads
    set entry [uxel::registry::get $cellname]
    set arcs [arcs $cellname]
    if {[llength $arcs] == 0} { error "$cellname has no timing arc to characterise" }
    set probe [probe $cellname $corner $netlist $arcs $dir]

    # the kit's grid, every arc and side state in one deck
    set runs [dict create]
    set plan {}
    set next 0
    foreach arc $arcs ai [lsearch -all $arcs *] {
        set keys {}
        foreach side [dict get $arc sides] {
            set r [arc_runs $arc $side [dict get $probe $ai] $slews $loads $next]
            lappend keys [dict keys $r]
            set runs [dict merge $runs $r]
            incr next [dict size $r]
        }
        lappend plan [list $slews $loads $keys]
    }
    set m [grid_runs $cellname $corner $netlist $runs $dir grid]
    set leakm [dict get $m leakage]
    set leak [leakage $cellname $corner $leakm]
    set figs [run_figures $cellname $corner $m $leakm]

    # points added where a table bends, run in a second deck
    set added [dict create]
    foreach arc $arcs ai [lsearch -all $arcs *] {
        lassign [lindex $plan $ai] s_axis l_axis keys
        set t [tables $arc $s_axis $l_axis $figs $keys]
        set tabs [list [dict get $t rise_delay] [dict get $t fall_delay] [dict get $t rise_slew] [dict get $t fall_slew]]
        set new_s [added_points $tabs $s_axis slew]
        set new_l [added_points $tabs $l_axis load]
        if {[llength $new_s] + [llength $new_l] == 0} { continue }
        set s2 [lsort -real -unique [concat $s_axis $new_s]]
        set l2 [lsort -real -unique [concat $l_axis $new_l]]
        set keys2 {}
        foreach side [dict get $arc sides] sk $keys {
            set old [dict create]
            set i 0
            foreach s $s_axis { foreach c $l_axis { dict set old "$s $c" [lindex $sk $i]; incr i } }
            set list2 {}
            foreach s $s2 {
                foreach c $l2 {
                    if {[dict exists $old "$s $c"]} { lappend list2 [dict get $old "$s $c"]; continue }
                    dict set added $next [dict merge $arc [dict create side $side slew $s load $c \
                        half [half_period [dict get $probe $ai] $s $c]]]
                    lappend list2 $next
                    incr next
                }
            }
            lappend keys2 $list2
        }
        lset plan $ai [list $s2 $l2 $keys2]
    }
    if {[dict size $added] > 0} {
        set m2 [grid_runs $cellname $corner $netlist $added $dir bends 0]
        set figs [dict merge $figs [run_figures $cellname $corner $m2 $leakm]]
    }

    # tables, pin capacitance and the result
    set out_arcs {}
    set charge [dict create]
    foreach arc $arcs ai [lsearch -all $arcs *] {
        lassign [lindex $plan $ai] s_axis l_axis keys
        lassign [split_runs [tables $arc $s_axis $l_axis $figs $keys]] t origin
        set what "$cellname $corner [dict get $arc pin]->[dict get $arc out]"
        foreach name {rise_delay fall_delay rise_slew fall_slew} {
            check_monotonic "$what $name" [dict get $t $name] $l_axis
        }
        # the load's C V^2 is drawn on the output's rise
        set vo [pin_volts $cellname $corner [dict get $arc out]]
        set rise_power {}
        foreach row [dict get $t rise_energy] {
            set r {}
            foreach e $row c $l_axis { lappend r [expr {$e - $c * $vo * $vo}] }
            lappend rise_power $r
        }
        dict set t rise_energy $rise_power
        lappend out_arcs [dict merge [dict remove $arc sides] \
            [dict create slews $s_axis loads $l_axis tables $t origin $origin]]

        # input charge at the smallest load, over every slew
        set pin [dict get $arc pin]
        foreach sk $keys {
            for {set si 0} {$si < [llength $s_axis]} {incr si} {
                set f [dict get $figs [lindex $sk [expr {$si * [llength $l_axis]}]]]
                dict lappend charge $pin,rise [expr {-[dict get $f in_rise_charge]}]
                dict lappend charge $pin,fall [dict get $f in_fall_charge]
            }
        }
    }
    set pins [dict create]
    foreach pin [dict get $entry inputs] {
        set v [pin_volts $cellname $corner $pin]
        foreach edge {rise fall} {
            set q [dict get $charge $pin,$edge]
            set c [expr {([tcl::mathop::+ {*}$q] / [llength $q]) / $v * 1e12}]
            if {$c <= 0} { error "$cellname $corner: $pin $edge capacitance $c pF is not above 0" }
            dict set pins $pin ${edge}_capacitance $c
        }
    }
    return [dict create arcs $out_arcs pins $pins leakage $leak runs [expr {[dict size $runs] + [dict size $added]}]]
}

# VALUES in the registry's input order, for a "when" string.
proc uxel::char::order {cellname values} {
    set out [dict create]
    foreach p [uxel::registry::get $cellname inputs] { dict set out $p [dict get $values $p] }
    return $out
}

# ---- Command line ----------------------------------------------------------

proc uxel::char::main {argv} {
    set usage "usage: tclsh char/char.tcl CELL CORNER -dir DIR ?-netlist PATH?"
    if {[catch {uxel::bench::cell_corner_args $argv $usage} words]} { puts stderr $words; return 2 }
    lassign $words cellname corner opts
    set dir [dict get $opts -dir]
    set resfile [file join $dir $cellname.char]
    file delete -force $resfile
    set start [clock milliseconds]
    if {[catch {
        uxel::bench::corner $corner
        if {[catch {uxel::registry::get $cellname role} role]} { error "unknown cell '$cellname'" }
        if {[dict get $opts -netlist] ne ""} { uxel::bench::set_netlist $cellname [dict get $opts -netlist] }
        set netlist [lindex [uxel::bench::stage_netlist $cellname $dir] 0]
        set r [characterise $cellname $corner $dir $netlist]
    } msg]} {
        puts "ERROR: $msg"
        puts "char $cellname $corner: FAILED"
        return 1
    }
    set wall [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    dict set r cell $cellname
    dict set r corner $corner
    dict set r wall_s $wall
    dict set r run [uxel::bench::run_record "tclsh char/char.tcl [join $argv { }]"]
    dict set r status ok
    uxel::bench::write_result $resfile $r
    puts "char $cellname $corner: [dict get $r runs] runs, $wall s"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::char::main $::argv]
}
