# ============================================================================
# vdd_off.tcl: core-supply-off bench of an up-shifter
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval uxel::vdd_off {
    variable ramps  {10e-9 1e-6}
    variable hold   1e-3
    variable window 10e-6

    # A step much longer than the latch's switching time can hold even a sound
    # latch at its midpoint (a review probe with a 1 us cap read 116 uA from the
    # kit's LevelUp), so the step is capped at 10 ns for the whole run.
    variable tmax 10e-9

    # Gear, not the default trapezoidal rule. In the planning runs at 10 ns steps
    # trap left the VDDH current ringing +-1.6 uA from step to step after 1 ms,
    # and once held the kit's LevelUp at its midpoint drawing 111 uA; every run
    # with gear settled.
    variable method gear

    # The kit's up-shifter beside the cell must read below 1 nA, or the bench
    # itself is wrong
    variable control     sg13g2_LevelUp
    variable control_max 1e-9

    # Hand value over measured VDDH current. The cut sum below is KCL-exact for a
    # settled circuit, so only what still moves at the end and the solver's
    # current tolerance part them; 0.8 to 1.25 leaves room for that and a factor
    # of 2 either way lies outside.
    variable hand_band {0.8 1.25}

    # Branch currents are solved to abstol. The default 1 pA is the size of a sound
    # cell's figure, so it is set to 1 fA.
    variable abstol 1e-15

    # Latch states, each set on purpose in a run of its own: a ramp alone picks
    # one, and at slow the state it leaves out draws 1.6x more
    variable states {{A high} {A low}}
    variable latch {a b}

    # The state is set by a current source between the latch nodes, 1 uA out of
    # the node that goes low and into the one that goes high. It holds until 1 us
    # after the ramp and falls to exactly 0 over the next 1 us, long before the
    # window. In 30 us probe runs 1 nA already set either state at both corners
    # and ramps; 1 uA lifts the high node only 12 mV (typical) to 39 mV (slow)
    # above VDDH.
    variable force      1e-6
    variable force_hold 1e-6
    variable force_fall 1e-6
}

# ---- Deck ------------------------------------------------------------------

proc uxel::vdd_off::tstop {ramp} {
    variable hold
    return [expr {$ramp + $hold}]
}

# Latch states: the folder tag of a state, and the time its force has gone to 0
proc uxel::vdd_off::state_tag {state} {
    variable states
    if {$state ni $states} { error "unknown latch state '$state' (known: [join $states {, }])" }
    return [string map {" " _} [string tolower $state]]
}

proc uxel::vdd_off::released {ramp} {
    variable force_hold
    variable force_fall
    return [expr {$ramp + $force_hold + $force_fall}]
}

# Internal nodes of an extracted subcircuit: every terminal of a device or a wire
# resistor that is no port
proc uxel::vdd_off::inner_nodes {devices ports} {
    set lower [lmap p $ports {string tolower $p}]
    set out {}
    foreach d $devices {
        foreach n [dict get $d nodes] {
            set n [string tolower $n]
            if {$n ni $lower && $n ni $out} { lappend out $n }
        }
    }
    return [lsort $out]
}

# The source that sets STATE: the force out of one latch node and into the other
# until the ramp's end plus force_hold, then down to exactly 0 over force_fall
proc uxel::vdd_off::state_source {state ramp} {
    variable force
    variable force_hold
    variable latch
    state_tag $state
    lassign $latch a b
    set sci uxel::bench::sci
    set nodes [expr {$state eq "A high" ? "xu.$b xu.$a" : "xu.$a xu.$b"}]
    set hold [expr {$ramp + $force_hold}]
    return [list "* latch state $state: [format %g $force] A out of [lindex $nodes 0] into [lindex $nodes 1], falling to 0\
from [format %g $hold] s to [format %g [released $ramp]] s" \
        "ISET $nodes PWL(0 [$sci $force] [$sci $hold] [$sci $force] [$sci [released $ramp]] 0)"]
}

# The deck of one ramp and latch state: CELL (instance XU) and the control (XK),
# each with its own VDDH source, VDD, IN and any enable at 0 V
proc uxel::vdd_off::deck {cellname corner netlist control_netlist ramp state nodes} {
    variable tmax
    variable window
    variable method
    variable control
    variable abstol
    variable latch
    set c [uxel::bench::corner $corner]
    set sci uxel::bench::sci
    set vddh [dict get $c vddh]
    set stop [tstop $ramp]
    set from [$sci [expr {$stop - $window}]]
    set to [$sci $stop]

    # FIND at the very end falls outside the run by rounding: one step before it
    set at [$sci [expr {$stop - $tmax}]]
    set L [list "* uxel supply-off bench: $cellname and $control at [dict get $c name], VDDH ramp [format %g $ramp] s, $state"]
    lappend L [uxel::bench::header $corner]
    lappend L ".include $netlist"
    if {$control_netlist ne $netlist} { lappend L ".include $control_netlist" }
    lappend L ".options method=$method abstol=$abstol"
    lappend L "VDD vdd 0 0" "VSS vss 0 0" "VIN in 0 0"
    lappend L "VHU vhu 0 PWL(0 0 [$sci $ramp] $vddh)" "VHK vhk 0 PWL(0 0 [$sci $ramp] $vddh)"
    lappend L [uxel::bench::instance XU $cellname [dict create IN in OUT outu VDD vdd VDDH vhu VSS vss] {EN 0}]
    lappend L [uxel::bench::instance XK $control [dict create IN in OUT outk VDD vdd VDDH vhk VSS vss]]
    lappend L "CLU outu 0 [$sci [uxel::bench::load $cellname]]" "CLK outk 0 [$sci [uxel::bench::load $control]]"
    lappend L {*}[state_source $state $ramp]
    lappend L ".tran [$sci $tmax] [$sci $stop] 0 [$sci $tmax]"
    foreach {tag src out} {u VHU outu k VHK outk} {
        lappend L ".meas tran i${tag}_max MAX i($src) FROM=$from TO=$to"
        lappend L ".meas tran i${tag}_min MIN i($src) FROM=$from TO=$to"
        lappend L ".meas tran v${tag}_max MAX v($out) FROM=$from TO=$to"
        lappend L ".meas tran v${tag}_min MIN v($out) FROM=$from TO=$to"
    }
    lappend L ".meas tran iu_end FIND i(VHU) AT=$at" ".meas tran vu_end FIND v(outu) AT=$at"
    foreach n $latch { lappend L ".meas tran ${n}_set FIND v(xu.$n) AT=[$sci [released $ramp]]" }
    foreach n $nodes { lappend L ".meas tran n_$n FIND v(xu.$n) AT=$at" }
    lappend L [uxel::bench::control]
    return "[join $L \n]\n"
}

proc uxel::vdd_off::measure_names {nodes} {
    variable latch
    set names {}
    foreach tag {u k} {
        foreach m {i_max i_min v_max v_min} { lappend names [string map [list _ "${tag}_"] $m] }
    }
    lappend names iu_end vu_end
    foreach n $latch { lappend names ${n}_set }
    foreach n $nodes { lappend names n_$n }
    return $names
}

# ---- Figures ---------------------------------------------------------------

# The figures of one run from its measures M at VDDH volts: the greatest VDDH
# current magnitude over the last window (A), OUT's greatest distance from the
# nearer rail over it (of VDDH), the same current of the control, the latch
# nodes at release, and the end state (VDDH current, node voltages) for the hand
# value.
proc uxel::vdd_off::figures {m vddh} {
    variable latch
    foreach tag {u k} {
        set i($tag) [expr {max(abs([dict get $m i${tag}_max]), abs([dict get $m i${tag}_min]))}]
        set hi [dict get $m v${tag}_max]
        set lo [dict get $m v${tag}_min]
        set d($tag) [expr {min(max(abs($hi), abs($lo)), max(abs($vddh - $hi), abs($vddh - $lo))) / $vddh}]
    }
    set nodes [dict create]
    dict for {k v} $m {
        if {[string match n_* $k]} { dict set nodes [string range $k 2 end] $v }
    }
    set at_release [dict create]
    foreach n $latch { dict set at_release $n [dict get $m ${n}_set] }
    return [dict create ivddh $i(u) rail_dist $d(u) out_low [dict get $m vu_min] out_high [dict get $m vu_max] \
        control_ivddh $i(k) control_rail_dist $d(k) iend [expr {-[dict get $m iu_end]}] \
        out_end [dict get $m vu_end] latch_set $at_release nodes $nodes]
}

# Node A of the latch on the side of VDDH / 2 that STATE names
proc uxel::vdd_off::state_holds {state va vddh} {
    state_tag $state
    if {$state eq "A high"} { return [expr {$va > $vddh / 2.0}] }
    return [expr {$va < $vddh / 2.0}]
}

# The latch must hold the state it was set to, both when its force has gone to 0
# and at the end; else the run does not count and the bench fails
proc uxel::vdd_off::check_state {state ramp f vddh} {
    variable latch
    lassign $latch a b
    set at_set [list [dict get $f latch_set $a] [dict get $f latch_set $b]]
    set at_end [list [dict get $f nodes $a] [dict get $f nodes $b]]
    foreach {when volts} [list "at release" $at_set "at the end" $at_end] {
        if {![state_holds $state [lindex $volts 0] $vddh]} {
            error [format "latch state %s not held %s after the %g s ramp: node A %.4g V, B %.4g V at release,\
A %.4g V, B %.4g V at the end (VDDH %.4g V)" $state $when $ramp {*}$at_set {*}$at_end $vddh]
        }
    }
}

# The worst of the runs' figures: RUNS is a list of {state ramp figures}.
# Returns {value state ramp}; a tie goes to the earlier run.
proc uxel::vdd_off::worst {runs key} {
    set best {}
    foreach r $runs {
        lassign $r state ramp f
        set v [dict get $f $key]
        if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $state $ramp] }
    }
    return $best
}

# The control must read below its limit in every run
proc uxel::vdd_off::check_control {runs} {
    variable control
    variable control_max
    set bad {}
    foreach r $runs {
        lassign $r state ramp f
        set i [dict get $f control_ivddh]
        if {[catch {uxel::bench::number $i "control $control"} msg]} {
            lappend bad "$msg after the [format %g $ramp] s ramp, $state"
        } elseif {!($i < $control_max)} {
            lappend bad [format "control %s draws %.4g nA from VDDH after the %g s ramp, %s (limit %.4g nA)" \
                $control [expr {$i * 1e9}] $ramp $state [expr {$control_max * 1e9}]]
        }
    }
    if {[llength $bad] > 0} { error "the bench is not sound: [join $bad {; }]" }
}

# ---- Hand value ------------------------------------------------------------

# The MOS devices and wire resistors of an extracted subcircuit NAME in TEXT:
# {ports devices resistors}, each device a dict {name nodes model params}, each
# resistor {name nodes value}. Capacitors carry no DC and are skipped; any other
# element fails, since the hand value would leave out its current.
proc uxel::vdd_off::devices {text name} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set ports {}
    set out {}
    set res {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            if {[string equal -nocase [lindex $w 1] $name]} { set inside 1; set ports [lrange $w 2 end] }
            continue
        }
        if {$head eq ".ends"} { if {$inside} { set inside 2 }; continue }
        if {$inside != 1} { continue }
        switch -glob -- $head {
            c* { continue }
            r* {
                if {[llength $w] != 4} { error "netlist of $name: resistor '$line' is not R NODE NODE VALUE" }
                set value [uxel::bench::number [lindex $w 3] "netlist of $name: resistor [lindex $w 0]"]
                lappend res [dict create name [lindex $w 0] nodes [lrange $w 1 2] value $value]
            }
            x* {
                if {[llength $w] < 6 || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $w 5]]} {
                    error "netlist of $name: element '$line' is no sg13 MOS device"
                }
                set params [lrange $w 6 end]
                foreach p $params {
                    if {![regexp {^[a-z_]+=\S+$} $p]} { error "netlist of $name: parameter '$p' of [lindex $w 0] does not parse" }
                }
                lappend out [dict create name [lindex $w 0] nodes [lrange $w 1 4] model [lindex $w 5] params $params]
            }
            default { error "netlist of $name: element '$line' is not handled by the hand value" }
        }
    }
    if {$inside != 2} { error "netlist: subcircuit $name not found whole" }
    if {[llength $out] == 0} { error "netlist of $name: no MOS device" }
    return [list $ports $out $res]
}

# The voltage of every node of the cell at the end of a run: ports from the
# bench's sources and OUT's measure, inner nodes from their measures
proc uxel::vdd_off::node_volts {cellname ports f vddh} {
    set c [uxel::bench::cell $cellname]
    set v [dict get $f nodes]
    foreach p $ports {
        set part [dict get $c parts $p]
        switch -- $part {
            VDDH { set x $vddh }
            OUT { set x [dict get $f out_end] }
            default { set x 0.0 }
        }
        dict set v [string tolower $p] $x
    }
    return $v
}

# The side of each node of D: 1 above VDDH / 2 (high), 0 below
proc uxel::vdd_off::sides {d volts vddh} {
    set sides {}
    foreach n [dict get $d nodes] {
        set n [string tolower $n]
        if {![dict exists $volts $n]} { error "hand value: no voltage of node $n" }
        lappend sides [expr {[dict get $volts $n] > $vddh / 2.0}]
    }
    return $sides
}

# Devices with terminals on both sides of the cut between the high nodes (above
# VDDH / 2, VDDH among them) and the low ones: the off devices between them
proc uxel::vdd_off::cut_devices {devices volts vddh} {
    set out {}
    foreach d $devices {
        set sides [sides $d $volts $vddh]
        if {1 in $sides && 0 in $sides} { lappend out [dict replace $d sides $sides] }
    }
    return $out
}

# A wire resistor joins two pieces of one net, so with both ends on one side it
# carries no current across the cut. One that spans the cut would put its net at
# two levels, and the hand value fails.
proc uxel::vdd_off::check_resistors {resistors volts vddh} {
    foreach r $resistors {
        set sides [sides $r $volts $vddh]
        if {[lindex $sides 0] != [lindex $sides 1]} {
            lassign [dict get $r nodes] n1 n2
            error [format "hand value: wire resistor %s spans the cut (%s at %.4g V, %s at %.4g V, VDDH %.4g V)" \
                [dict get $r name] $n1 [dict get $volts [string tolower $n1]] $n2 [dict get $volts [string tolower $n2]] $vddh]
        }
    }
}

# One DC deck with each cut device alone on its own four sources at the end
# state's voltages
proc uxel::vdd_off::hand_deck {corner cut volts} {
    set L [list "* uxel supply-off hand value: each device alone at the settled voltages"]
    lappend L [uxel::bench::header $corner]
    set P {}
    set k 0
    foreach d $cut {
        incr k
        set nets {}
        foreach n [dict get $d nodes] t {d g s b} {
            lappend L "V${k}$t n${k}$t 0 [uxel::bench::sci [dict get $volts [string tolower $n]]]"
            lappend nets n${k}$t
            lappend P "print i(v${k}$t)"
        }
        lappend L "XD$k [join $nets { }] [dict get $d model] [join [dict get $d params] { }]"
    }
    lappend L .control "set num_threads=1" op {*}$P quit .endc .end
    return "[join $L \n]\n"
}

# The VDDH current by hand: for each cut device, the current into it at its
# terminals on high nodes (out of the high side). Returns {total rows}, each row
# {device model w l current}.
proc uxel::vdd_off::hand_sum {log cut} {
    uxel::bench::check_log $log 1
    set cur [dict create]
    foreach line [split $log \n] {
        if {[regexp {^i\((v[0-9]+[dgsb])\)\s*=\s*(\S+)\s*$} $line -> src val]} {
            if {[dict exists $cur $src]} { error "hand value: $src printed twice" }
            dict set cur $src [uxel::bench::number $val "hand value $src"]
        }
    }
    set total 0.0
    set rows {}
    set k 0
    foreach d $cut {
        incr k
        set i 0.0
        foreach t {d g s b} side [dict get $d sides] {
            if {![dict exists $cur v${k}$t]} { error "hand value: current of v${k}$t missing" }
            if {$side} { set i [expr {$i - [dict get $cur v${k}$t]}] }
        }
        set w ""
        set l ""
        foreach p [dict get $d params] {
            regexp {^w=(\S+)$} $p -> w
            regexp {^l=(\S+)$} $p -> l
        }
        lappend rows [list [dict get $d name] [dict get $d model] $w $l $i]
        set total [expr {$total + $i}]
    }
    if {[dict size $cur] != 4 * [llength $cut]} { error "hand value: [dict size $cur] currents printed, want [expr {4 * [llength $cut]}]" }
    return [list $total $rows]
}

# HAND against the run's current MEASURED: {ok ratio} or {fail ratio}
proc uxel::vdd_off::hand_verdict {hand measured} {
    variable hand_band
    lassign $hand_band lo hi
    if {!($measured > 0) || !($hand > 0)} { return [list fail -] }
    set r [expr {$hand / $measured}]
    return [list [expr {$r >= $lo && $r <= $hi ? "ok" : "fail"}] $r]
}

# The hand value of one run's settled state, in DIR: F with hand, hand_rows,
# hand_ratio and hand_verdict added
proc uxel::vdd_off::hand_value {cellname corner dir ports devs res f vddh what} {
    set volts [node_volts $cellname $ports $f $vddh]
    check_resistors $res $volts $vddh
    set cut [cut_devices $devs $volts $vddh]
    if {[llength $cut] == 0} { error "hand value $what: no device spans the cut" }
    set hlog [uxel::bench::run_ngspice $dir hand [hand_deck $corner $cut $volts]]
    lassign [hand_sum $hlog $cut] hand rows
    lassign [hand_verdict $hand [dict get $f iend]] verdict ratio
    return [dict merge $f [dict create hand $hand hand_rows $rows hand_ratio $ratio hand_verdict $verdict]]
}

# ---- Run -------------------------------------------------------------------

# Every ramp and latch state of CELL at CORNER in DIR, each run in a folder of
# its own, JOBS ngspice runs at once. RAMPS and STATES default to the bench's.
# Returns a dict: runs ({state ramp figures} a run, figures with hand, hand_rows,
# hand_ratio), ivddh, rail_dist (each {value state ramp}). A failed run, a state
# not held, a missing latch node or a resistor across the cut raises an error.
proc uxel::vdd_off::run {cellname corner dir {jobs 1} {ramps ""} {states ""}} {
    variable latch
    variable control
    if {$ramps eq ""} { set ramps $uxel::vdd_off::ramps }
    if {$states eq ""} { set states $uxel::vdd_off::states }
    foreach s $states { state_tag $s }
    set c [uxel::bench::cell $cellname]
    if {[dict get $c role] ne "up-shifter"} { error "$cellname is no up-shifter" }
    set vddh [dict get [uxel::bench::corner $corner] vddh]
    lassign [uxel::bench::stage_netlist $cellname $dir] netlist src mtime
    lassign [uxel::bench::stage_netlist $control $dir] knetlist
    lassign [devices [uxel::bench::read_file $netlist] $cellname] ports devs res
    set nodes [inner_nodes [concat $devs $res] $ports]
    foreach n $latch {
        if {$n ni $nodes} { error "netlist of $cellname: latch node $n not found" }
    }

    set todo {}
    foreach ramp $ramps {
        foreach state $states { lappend todo [list $state $ramp] }
    }
    set runs {}
    while {[llength $todo] > 0} {
        set batch [lrange $todo 0 $jobs-1]
        set todo [lrange $todo $jobs end]
        set decks {}
        foreach b $batch {
            lassign $b state ramp
            lappend decks [list [file join $dir [run_tag $state $ramp]] run \
                [deck $cellname $corner $netlist $knetlist $ramp $state $nodes]]
        }
        set logs [uxel::bench::run_ngspice_jobs $jobs $decks]
        foreach b $batch log $logs {
            lassign $b state ramp
            set what [format "after the %g s ramp, %s" $ramp $state]
            uxel::bench::check_log $log
            set f [figures [uxel::bench::parse_measures $log [measure_names $nodes]] $vddh]
            check_state $state $ramp $f $vddh
            set f [hand_value $cellname $corner [file join $dir [run_tag $state $ramp]] $ports $devs $res $f $vddh $what]
            lappend runs [list $state $ramp $f]
        }
    }
    return [dict create runs $runs netlist [list $src $mtime] \
        ivddh [worst $runs ivddh] rail_dist [worst $runs rail_dist]]
}

proc uxel::vdd_off::run_tag {state ramp} {
    return [format "%s_ramp%gs" [state_tag $state] $ramp]
}

# A ramp as the tables print it
proc uxel::vdd_off::ramp_label {ramp} {
    if {$ramp < 1e-6} { return "[format %g [expr {$ramp * 1e9}]] ns" }
    return "[format %g [expr {$ramp * 1e6}]] us"
}

proc uxel::vdd_off::table {r} {
    variable control
    variable latch
    set a [lindex $latch 0]
    set L [list "| latch state | VDDH ramp | VDDH current (nA) | OUT (V) | OUT from nearer rail (of VDDH) | A at release (V) | A at the end (V) | hand value (nA) | hand / run | $control VDDH current (nA) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach run [dict get $r runs] {
        lassign $run state ramp f
        set ratio [dict get $f hand_ratio]
        if {$ratio ne "-"} { set ratio [format %.3f $ratio] }
        lappend L [format "| %s | %s | %.4g | %.4f | %.4f | %.4f | %.4f | %.4g | %s | %.4g |" $state [ramp_label $ramp] \
            [expr {[dict get $f ivddh] * 1e9}] [dict get $f out_end] [dict get $f rail_dist] \
            [dict get $f latch_set $a] [dict get $f nodes $a] [expr {[dict get $f hand] * 1e9}] $ratio \
            [expr {[dict get $f control_ivddh] * 1e9}]]
    }
    lappend L "" "Devices across the settled state's cut, each alone at its end voltages:" ""
    lappend L "| latch state | VDDH ramp | device | model | W | L | current out of the high side (nA) |" "|---|---|---|---|---|---|---|"
    foreach run [dict get $r runs] {
        lassign $run state ramp f
        foreach row [dict get $f hand_rows] {
            lassign $row name model w l i
            lappend L [format "| %s | %s | %s | %s | %s | %s | %.4g |" $state [ramp_label $ramp] $name $model $w $l [expr {$i * 1e9}]]
        }
    }
    return [join $L \n]
}

# ---- Command line ----------------------------------------------------------

proc uxel::vdd_off::usage {} {
    return "usage: tclsh benches/vdd_off.tcl CELL ?-corner NAME -dir DIR? ?-netlist PATH?\n\
(without -corner it runs under signoff, from the SIGNOFF_* variables)"
}

proc uxel::vdd_off::main {argv} {
    variable hold
    variable tmax
    variable method
    variable force
    set rest [lassign $argv cellname]
    if {$cellname eq "" || [string match -* $cellname]} { puts stderr [usage]; return 2 }
    set opts [dict create -corner "" -dir "" -netlist ""]
    foreach {opt val} $rest {
        if {![dict exists $opts $opt] || $val eq ""} { puts stderr "vdd_off: bad option '$opt $val'\n[usage]"; return 2 }
        dict set opts $opt $val
    }
    set result [dict create cell $cellname status error]
    set resfile ""
    set failed [catch {
        lassign [uxel::bench::bench_place $cellname $opts] corner dir
        dict set result corner $corner
        dict set result run [uxel::bench::run_record "tclsh benches/vdd_off.tcl [join $argv]"]
        set resfile [file join $dir vdd_off_$cellname.result]
        file delete -force $resfile
        puts "supply-off bench of $cellname at $corner: VDD and IN at 0 V, VDDH ramped, then held\
[format %g $hold] s; step at most [format %g $tmax] s, method $method; latch states\
[join $uxel::vdd_off::states { and }] each set by [format %g $force] A between the latch nodes, released after the ramp"
        set r [run $cellname $corner [file join $dir vdd_off_$cellname]]
        dict set result netlist [dict get $r netlist]
        puts [table $r]
        set runs [dict get $r runs]
        dict set result runs [lmap x $runs {
            lassign $x state ramp f
            list $state $ramp [dict remove $f nodes hand_rows]
        }]
        check_control $runs
        foreach x $runs {
            lassign $x state ramp f
            if {[dict get $f hand_verdict] ne "ok"} {
                error [format "hand value %.4g nA is %s x the run's %.4g nA after the %g s ramp, %s, outside %s" \
                    [expr {[dict get $f hand] * 1e9}] [dict get $f hand_ratio] [expr {[dict get $f iend] * 1e9}] \
                    $ramp $state [join $uxel::vdd_off::hand_band { to }]]
            }
        }
        dict set result ivddh [dict get $r ivddh]
        dict set result rail_dist [dict get $r rail_dist]
        dict set result status ok
    } msg]
    if {$failed} { return [uxel::bench::bench_failed $result $resfile $msg "vdd_off $cellname"] }
    uxel::bench::write_result $resfile $result
    lassign [dict get $result ivddh] i istate iramp
    lassign [dict get $result rail_dist] d dstate dramp
    puts [format "worst VDDH current: %s after the %g s ramp; worst rail distance: %s after the %g s ramp" \
        $istate $iramp $dstate $dramp]
    puts [format "ivddh_na = %.6g" [expr {$i * 1e9}]]
    puts [format "rail_dist_frac = %.6g" $d]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::vdd_off::main $::argv]
}
