# uxel comparison bench: one ngspice run a corner, with uxel_lsup_x1 (extracted)
# beside the kit's sg13g2_LevelUp, and uxel_isoand_x1 (extracted) beside the kit's
# sg13g2_and2_1 (ISO held low, B held high, for the A -> Y and A -> X arcs).
#
# Each cell has its own input source with the same edge (a straight ramp, 0 V to
# its own input rail, 20-80 % in 0.100 ns) and a 10 fF load. Measured on cycle 2
# of 4 (period 10 ns): delay of both edges, input at VDD/2 to output at half its
# own rail (VDDH/2 for the up-shifters, VDD/2 for the AND cells); output 20-80 %
# slews; for the up-shifters the VDDH energy per cycle.
#
# VDDH energy per cycle: each up-shifter has its own VDDH source; E = -VDDH times
# the integral of its current over cycles 2 to 4 (whole cycles, from a settled
# low input to the next settled low input), divided by 3. Leakage is not taken
# out: E includes the leakage over one 10 ns period, and that share is reported
# beside it (the mean of the VDDH current late in the high and the low half-cycle,
# times VDDH, times 10 ns).
#
# Usage: tclsh benches/compare.tcl CORNER OUTDIR ?-netlist CELL=PATH ...?
# writes OUTDIR/compare.cir, .log and compare.result, prints a table, and exits 1
# if any cell has no figures (a missing netlist included: the deck then runs the
# other cells, and the missing one is an error row, never dropped).

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval uxel::compare {
    variable pairs {{uxel_lsup_x1 sg13g2_LevelUp} {uxel_isoand_x1 sg13g2_and2_1}}
    variable tags {uxel_lsup_x1 u sg13g2_LevelUp k uxel_isoand_x1 i sg13g2_and2_1 a}
    variable period 10e-9
    variable delay0 1e-9
    variable ncycles 4
    variable tstep 5e-12
}

proc uxel::compare::cells {} {
    variable pairs
    return [concat {*}$pairs]
}

proc uxel::compare::sci {x} { return [format %.6e $x] }

# Times of cycle K (1-based): its start, when the input starts to rise.
proc uxel::compare::cycle_start {k} {
    variable period
    variable delay0
    return [expr {$delay0 + ($k - 1) * $period}]
}

# The measure names a cell's figures need.
proc uxel::compare::measure_names {cellname} {
    variable tags
    set t [dict get $tags $cellname]
    set names [list tdr_$t tdf_$t tsr_$t tsf_$t tin_$t]
    if {[dict get [uxel::bench::cell $cellname] out_rail] eq "vddh"} {
        lappend names q_$t ilh_$t ill_$t
    }
    return $names
}

# The deck for CORNER with the cells in CELLNAMES (each with its netlist path in
# the dict NETLISTS).
proc uxel::compare::deck {corner_key cellnames netlists} {
    variable tags
    variable period
    variable ncycles
    variable tstep
    set c [uxel::bench::corner $corner_key]
    set vdd [dict get $c vdd]
    set vddh [dict get $c vddh]
    set tr [uxel::bench::ramp_time]
    set pw [expr {$period / 2.0 - $tr}]
    set t2 [cycle_start 2]
    set tend [cycle_start [expr {$ncycles + 1}]]
    set tstop [expr {$tend + 1e-9}]
    set L [list "* uxel comparison bench at [dict get $c name]: [join $cellnames {, }]"]
    lappend L {*}[uxel::bench::model_lines $corner_key]
    set seen {}
    foreach name $cellnames {
        set path [dict get $netlists $name]
        if {$path ni $seen} { lappend seen $path; lappend L ".include $path" }
    }
    lappend L "VDD vdd 0 $vdd" "VSS vss 0 0"
    set M {}
    foreach name $cellnames {
        set t [dict get $tags $name]
        set cc [uxel::bench::cell $name]
        set vin [expr {[dict get $cc in_rail] eq "vdd" ? $vdd : $vddh}]
        set vout [expr {[dict get $cc out_rail] eq "vdd" ? $vdd : $vddh}]
        set nets [dict create IN in_$t OUT out_$t VDD vdd VSS vss TIEHI vdd TIELO vss]
        if {[dict get $cc out_rail] eq "vddh"} {
            lappend L "VH_$t vh_$t 0 $vddh"
            dict set nets VDDH vh_$t
        }
        lappend L "VIN_$t in_$t 0 PULSE(0 $vin [sci [cycle_start 1]] [sci $tr] [sci $tr] [sci $pw] [sci $period])"
        lappend L [uxel::bench::instance X_$t $name $nets]
        lappend L "CL_$t out_$t 0 [sci $uxel::bench::cload]"
        set td "TD=[sci $t2]"
        set hi [sci [expr {$vin / 2.0}]]
        set ho [sci [expr {$vout / 2.0}]]
        set o2 [sci [expr {0.2 * $vout}]]
        set o8 [sci [expr {0.8 * $vout}]]
        set i2 [sci [expr {0.2 * $vin}]]
        set i8 [sci [expr {0.8 * $vin}]]
        lappend M ".meas tran tdr_$t TRIG v(in_$t) VAL=$hi RISE=1 $td TARG v(out_$t) VAL=$ho RISE=1 $td"
        lappend M ".meas tran tdf_$t TRIG v(in_$t) VAL=$hi FALL=1 $td TARG v(out_$t) VAL=$ho FALL=1 $td"
        lappend M ".meas tran tsr_$t TRIG v(out_$t) VAL=$o2 RISE=1 $td TARG v(out_$t) VAL=$o8 RISE=1 $td"
        lappend M ".meas tran tsf_$t TRIG v(out_$t) VAL=$o8 FALL=1 $td TARG v(out_$t) VAL=$o2 FALL=1 $td"
        lappend M ".meas tran tin_$t TRIG v(in_$t) VAL=$i2 RISE=1 $td TARG v(in_$t) VAL=$i8 RISE=1 $td"
        if {[dict get $cc out_rail] eq "vddh"} {
            lappend M ".meas tran q_$t INTEG i(VH_$t) FROM=[sci $t2] TO=[sci $tend]"
            lappend M ".meas tran ilh_$t AVG i(VH_$t) FROM=[sci [expr {$t2 + 0.40 * $period}]] TO=[sci [expr {$t2 + 0.49 * $period}]]"
            lappend M ".meas tran ill_$t AVG i(VH_$t) FROM=[sci [expr {$t2 + 0.90 * $period}]] TO=[sci [expr {$t2 + 0.99 * $period}]]"
        }
    }
    lappend L ".tran [sci $tstep] [sci $tstop]" {*}$M [uxel::bench::control]
    return "[join $L \n]\n"
}

# Figures of one cell from the parsed measures (s, J, W). Values that can't be
# right fail: a delay or slew not above 0, an input slew off 0.100 ns by 2 % or
# more, a VDDH energy not above 0.
proc uxel::compare::figures {corner_key cellname m} {
    variable tags
    variable period
    variable ncycles
    set t [dict get $tags $cellname]
    set c [uxel::bench::corner $corner_key]
    set f [dict create]
    foreach {key name} {delay_rise tdr delay_fall tdf slew_rise tsr slew_fall tsf slew_in tin} {
        set v [dict get $m ${name}_$t]
        if {$v <= 0} { error "$cellname: $key [format %.4g $v] s is not above 0" }
        dict set f $key $v
    }
    set want $uxel::bench::slew2080_in
    if {abs([dict get $f slew_in] - $want) >= 0.02 * $want} {
        error "$cellname: input 20-80 % slew [format %.4g [dict get $f slew_in]] s is not 0.100 ns"
    }
    if {[dict exists $m q_$t]} {
        set vddh [dict get $c vddh]
        set ncyc [expr {$ncycles - 1}]
        set e [expr {-$vddh * [dict get $m q_$t] / $ncyc}]
        if {$e <= 0} { error "$cellname: VDDH energy per cycle [format %.4g $e] J is not above 0" }
        set pleak [expr {-$vddh * ([dict get $m ilh_$t] + [dict get $m ill_$t]) / 2.0}]
        dict set f energy $e
        dict set f leak_power $pleak
        dict set f leak_energy [expr {$pleak * $period}]
    }
    return $f
}

# One corner: returns a result dict {status ok|error corner KEY cells {NAME
# {status ok figures {...}} | {status error message TEXT}} errors {...}}.
proc uxel::compare::run {corner_key dir} {
    set result [dict create corner $corner_key status ok errors {} cells {}]
    set c [uxel::bench::corner $corner_key]
    set netlists [dict create]
    set present {}
    dict set result netlists {}
    foreach name [cells] {
        if {[catch {uxel::bench::stage_netlist $name $dir} staged]} {
            dict set result cells $name [dict create status error message $staged]
            dict lappend result errors $staged
        } else {
            lassign $staged path src mtime
            dict set netlists $name $path
            dict set result netlists $name [list $src $mtime]
            lappend present $name
        }
    }
    if {[llength $present] == 0} {
        dict set result status error
        return $result
    }
    set expected {}
    foreach name $present { lappend expected {*}[measure_names $name] }
    set failed [catch {
        set log [uxel::bench::run_ngspice $dir compare [deck $corner_key $present $netlists]]
        uxel::bench::check_log $log
        uxel::bench::parse_measures $log $expected
    } m]
    if {$failed} {
        foreach name $present {
            dict set result cells $name [dict create status error message "ngspice run: $m"]
        }
        dict lappend result errors "ngspice run at $corner_key: $m"
    } else {
        foreach name $present {
            if {[catch {figures $corner_key $name $m} f]} {
                dict set result cells $name [dict create status error message $f]
                dict lappend result errors $f
            } else {
                dict set result cells $name [dict create status ok figures $f]
            }
        }
    }
    if {[llength [dict get $result errors]] > 0} { dict set result status error }
    return $result
}

proc uxel::compare::table {result} {
    set c [uxel::bench::corner [dict get $result corner]]
    set out [list "comparison at [dict get $c name] ([dict get $c lib], VDD [format %.2f [dict get $c vdd]] V,\
VDDH [format %.2f [dict get $c vddh]] V, [dict get $c temp] C); input 20-80 % slew 0.100 ns, load 10 fF, period 10 ns"]
    lappend out "| cell | delay rise (ns) | delay fall (ns) | slew rise (ns) | slew fall (ns) | VDDH energy per cycle (fJ) | of it leakage (fJ) |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach name [cells] {
        set r [dict get $result cells $name]
        if {[dict get $r status] ne "ok"} {
            lappend out "| $name | ERROR: [dict get $r message] | | | | | |"
            continue
        }
        set f [dict get $r figures]
        set row "| $name"
        foreach k {delay_rise delay_fall slew_rise slew_fall} {
            append row " | [format %.3f [expr {[dict get $f $k] * 1e9}]]"
        }
        if {[dict exists $f energy]} {
            append row " | [format %.1f [expr {[dict get $f energy] * 1e15}]] | [format %.2g [expr {[dict get $f leak_energy] * 1e15}]] |"
        } else {
            append row " | - | - |"
        }
        lappend out $row
    }
    return [join $out \n]
}

proc uxel::compare::main {argv} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/compare.tcl CORNER OUTDIR ?-netlist CELL=PATH ...?"
        return 2
    }
    lassign $argv corner_key dir
    foreach {opt val} [lrange $argv 2 end] {
        if {$opt ne "-netlist" || ![regexp {^([^=]+)=(.+)$} $val -> cellname path]} {
            puts stderr "compare: bad option '$opt $val'"
            return 2
        }
        uxel::bench::set_netlist $cellname $path
    }
    uxel::bench::corner $corner_key
    set resfile [file join $dir compare.result]
    file delete -force $resfile
    set result [run $corner_key $dir]
    uxel::bench::write_result $resfile $result
    puts [table $result]
    if {[dict get $result status] ne "ok"} {
        foreach e [dict get $result errors] { puts "ERROR: $e" }
        puts "compare at $corner_key: FAILED"
        return 1
    }
    puts "compare at $corner_key: ok"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::compare::main $::argv]
}
