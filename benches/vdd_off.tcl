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
}

# ---- Deck ------------------------------------------------------------------

proc uxel::vdd_off::tstop {ramp} {
    variable hold
    return [expr {$ramp + $hold}]
}

# Internal nodes of an extracted subcircuit: every device terminal that is no port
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

# The deck of one ramp: CELL (instance XU) and the control (XK), each with its
# own VDDH source, VDD, IN and any enable at 0 V
proc uxel::vdd_off::deck {cellname corner netlist control_netlist ramp nodes} {
    variable tmax
    variable window
    variable method
    variable control
    variable abstol
    set c [uxel::bench::corner $corner]
    set sci uxel::bench::sci
    set vddh [dict get $c vddh]
    set stop [tstop $ramp]
    set from [$sci [expr {$stop - $window}]]
    set to [$sci $stop]

    # FIND at the very end falls outside the run by rounding: one step before it
    set at [$sci [expr {$stop - $tmax}]]
    set L [list "* uxel supply-off bench: $cellname and $control at [dict get $c name], VDDH ramp [format %g $ramp] s"]
    lappend L [uxel::bench::header $corner]
    lappend L ".include $netlist"
    if {$control_netlist ne $netlist} { lappend L ".include $control_netlist" }
    lappend L ".options method=$method abstol=$abstol"
    lappend L "VDD vdd 0 0" "VSS vss 0 0" "VIN in 0 0"
    lappend L "VHU vhu 0 PWL(0 0 [$sci $ramp] $vddh)" "VHK vhk 0 PWL(0 0 [$sci $ramp] $vddh)"
    lappend L [uxel::bench::instance XU $cellname [dict create IN in OUT outu VDD vdd VDDH vhu VSS vss] {EN 0}]
    lappend L [uxel::bench::instance XK $control [dict create IN in OUT outk VDD vdd VDDH vhk VSS vss]]
    lappend L "CLU outu 0 [$sci [uxel::bench::load $cellname]]" "CLK outk 0 [$sci [uxel::bench::load $control]]"
    lappend L ".tran [$sci $tmax] [$sci $stop] 0 [$sci $tmax]"
    foreach {tag src out} {u VHU outu k VHK outk} {
        lappend L ".meas tran i${tag}_max MAX i($src) FROM=$from TO=$to"
        lappend L ".meas tran i${tag}_min MIN i($src) FROM=$from TO=$to"
        lappend L ".meas tran v${tag}_max MAX v($out) FROM=$from TO=$to"
        lappend L ".meas tran v${tag}_min MIN v($out) FROM=$from TO=$to"
    }
    lappend L ".meas tran iu_end FIND i(VHU) AT=$at" ".meas tran vu_end FIND v(outu) AT=$at"
    foreach n $nodes { lappend L ".meas tran n_$n FIND v(xu.$n) AT=$at" }
    lappend L [uxel::bench::control]
    return "[join $L \n]\n"
}

proc uxel::vdd_off::measure_names {nodes} {
    set names {}
    foreach tag {u k} {
        foreach m {i_max i_min v_max v_min} { lappend names [string map [list _ "${tag}_"] $m] }
    }
    lappend names iu_end vu_end
    foreach n $nodes { lappend names n_$n }
    return $names
}

# ---- Figures ---------------------------------------------------------------

# The figures of one ramp from its measures M at VDDH volts: the greatest VDDH
# current magnitude over the last window (A), OUT's greatest distance from the
# nearer rail over it (of VDDH), the same current of the control, and the end
# state (VDDH current, node voltages) for the hand value.
proc uxel::vdd_off::figures {m vddh} {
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
    return [dict create ivddh $i(u) rail_dist $d(u) out_low [dict get $m vu_min] out_high [dict get $m vu_max] \
        control_ivddh $i(k) control_rail_dist $d(k) iend [expr {-[dict get $m iu_end]}] \
        out_end [dict get $m vu_end] nodes $nodes]
}

# The worse of the ramps' figures: RUNS is a list of {ramp figures}. Returns
# {ivddh A ramp R} and {rail_dist F ramp R}; a tie goes to the first ramp.
proc uxel::vdd_off::worst {runs key} {
    set best {}
    foreach r $runs {
        lassign $r ramp f
        set v [dict get $f $key]
        if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $ramp] }
    }
    return $best
}

# The control must read below its limit in every ramp
proc uxel::vdd_off::check_control {runs} {
    variable control
    variable control_max
    set bad {}
    foreach r $runs {
        lassign $r ramp f
        set i [dict get $f control_ivddh]
        if {[catch {uxel::bench::number $i "control $control"} msg]} {
            lappend bad "$msg after the [format %g $ramp] s ramp"
        } elseif {!($i < $control_max)} {
            lappend bad [format "control %s draws %.4g nA from VDDH after the %g s ramp (limit %.4g nA)" \
                $control [expr {$i * 1e9}] $ramp [expr {$control_max * 1e9}]]
        }
    }
    if {[llength $bad] > 0} { error "the bench is not sound: [join $bad {; }]" }
}

# ---- Hand value ------------------------------------------------------------

# The MOS devices of an extracted subcircuit NAME in TEXT: a list of dicts {name
# nodes model params}. Capacitors carry no DC and are skipped; any other element
# fails, since the hand value would leave out its current.
proc uxel::vdd_off::devices {text name} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set ports {}
    set out {}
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
    return [list $ports $out]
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

# Devices with terminals on both sides of the cut between the high nodes (above
# VDDH / 2, VDDH among them) and the low ones: the off devices between them
proc uxel::vdd_off::cut_devices {devices volts vddh} {
    set out {}
    foreach d $devices {
        set sides {}
        foreach n [dict get $d nodes] {
            set n [string tolower $n]
            if {![dict exists $volts $n]} { error "hand value: no voltage of node $n" }
            lappend sides [expr {[dict get $volts $n] > $vddh / 2.0}]
        }
        if {1 in $sides && 0 in $sides} { lappend out [dict replace $d sides $sides] }
    }
    return $out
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

# ---- Run -------------------------------------------------------------------

# Both ramps of CELL at CORNER in DIR. Returns a dict: runs ({ramp figures} a
# ramp, figures with hand, hand_rows, hand_ratio), ivddh, rail_dist (each {value
# ramp}). A failed run, a control that draws, or a hand value out of its band
# raises an error.
proc uxel::vdd_off::run {cellname corner dir} {
    variable ramps
    variable control
    set c [uxel::bench::cell $cellname]
    if {[dict get $c role] ne "up-shifter"} { error "$cellname is no up-shifter" }
    set vddh [dict get [uxel::bench::corner $corner] vddh]
    lassign [uxel::bench::stage_netlist $cellname $dir] netlist src mtime
    lassign [uxel::bench::stage_netlist $control $dir] knetlist
    lassign [devices [uxel::bench::read_file $netlist] $cellname] ports devs
    set nodes [inner_nodes $devs $ports]
    set runs {}
    foreach ramp $ramps {
        set tag [format "ramp%gs" $ramp]
        set log [uxel::bench::run_ngspice $dir $tag [deck $cellname $corner $netlist $knetlist $ramp $nodes]]
        uxel::bench::check_log $log
        set f [figures [uxel::bench::parse_measures $log [measure_names $nodes]] $vddh]

        # hand value of the settled state
        set volts [node_volts $cellname $ports $f $vddh]
        set cut [cut_devices $devs $volts $vddh]
        if {[llength $cut] == 0} { error "hand value after the [format %g $ramp] s ramp: no device spans the cut" }
        set hlog [uxel::bench::run_ngspice $dir hand_$tag [hand_deck $corner $cut $volts]]
        lassign [hand_sum $hlog $cut] hand rows
        lassign [hand_verdict $hand [dict get $f iend]] verdict ratio
        dict set f hand $hand
        dict set f hand_rows $rows
        dict set f hand_ratio $ratio
        dict set f hand_verdict $verdict
        lappend runs [list $ramp $f]
    }
    return [dict create runs $runs netlist [list $src $mtime] \
        ivddh [worst $runs ivddh] rail_dist [worst $runs rail_dist]]
}

proc uxel::vdd_off::table {r} {
    variable control
    set L [list "| VDDH ramp | VDDH current (nA) | OUT (V) | OUT from nearer rail (of VDDH) | hand value (nA) | hand / run | $control VDDH current (nA) |" \
        "|---|---|---|---|---|---|---|"]
    foreach run [dict get $r runs] {
        lassign $run ramp f
        set ratio [dict get $f hand_ratio]
        if {$ratio ne "-"} { set ratio [format %.3f $ratio] }
        lappend L [format "| %g s | %.4g | %.4f | %.4f | %.4g | %s | %.4g |" $ramp [expr {[dict get $f ivddh] * 1e9}] \
            [dict get $f out_end] [dict get $f rail_dist] [expr {[dict get $f hand] * 1e9}] $ratio \
            [expr {[dict get $f control_ivddh] * 1e9}]]
    }
    lappend L "" "Devices across the settled state's cut, each alone at its end voltages:" ""
    lappend L "| VDDH ramp | device | model | W | L | current out of the high side (nA) |" "|---|---|---|---|---|---|"
    foreach run [dict get $r runs] {
        lassign $run ramp f
        foreach row [dict get $f hand_rows] {
            lassign $row name model w l i
            lappend L [format "| %g s | %s | %s | %s | %s | %.4g |" $ramp $name $model $w $l [expr {$i * 1e9}]]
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
[format %g $hold] s; step at most [format %g $tmax] s, method $method"
        set r [run $cellname $corner [file join $dir vdd_off_$cellname]]
        dict set result netlist [dict get $r netlist]
        puts [table $r]
        set runs [dict get $r runs]
        dict set result runs [lmap x $runs {
            lassign $x ramp f
            list $ramp [dict remove $f nodes hand_rows]
        }]
        check_control $runs
        foreach x $runs {
            lassign $x ramp f
            if {[dict get $f hand_verdict] ne "ok"} {
                error [format "hand value %.4g nA is %s x the run's %.4g nA after the %g s ramp, outside %s" \
                    [expr {[dict get $f hand] * 1e9}] [dict get $f hand_ratio] [expr {[dict get $f iend] * 1e9}] \
                    $ramp [join $uxel::vdd_off::hand_band { to }]]
            }
        }
        dict set result ivddh [dict get $r ivddh]
        dict set result rail_dist [dict get $r rail_dist]
        dict set result status ok
    } msg]
    if {$failed} { return [uxel::bench::bench_failed $result $resfile $msg "vdd_off $cellname"] }
    uxel::bench::write_result $resfile $result
    lassign [dict get $result ivddh] i iramp
    lassign [dict get $result rail_dist] d dramp
    puts [format "worst VDDH current after the %g s ramp, worst rail distance after the %g s ramp" $iramp $dramp]
    puts [format "ivddh_na = %.6g" [expr {$i * 1e9}]]
    puts [format "rail_dist_frac = %.6g" $d]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::vdd_off::main $::argv]
}
