# ============================================================================
# compare.tcl: uxel cells beside the kit's, delays, slews, energy
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval uxel::compare {
    # Our cell beside its kit peer; ISO held low and B high for the A arcs
    variable pairs   {{uxel_lsup_x1 sg13g2_LevelUp} {uxel_isoand_x1 sg13g2_and2_1}}
    variable tags    {uxel_lsup_x1 u sg13g2_LevelUp k uxel_isoand_x1 i sg13g2_and2_1 a}
    variable period  10e-9
    variable delay0  1e-9
    variable ncycles 4
    variable tstep   5e-12
}

proc uxel::compare::cells {} {
    variable pairs
    return [concat {*}$pairs]
}

proc uxel::compare::sci {x} { return [format %.6e $x] }

# ---- Deck ------------------------------------------------------------------

# Start of cycle K (from 1), when the input starts to rise
proc uxel::compare::cycle_start {k} {
    variable period
    variable delay0
    return [expr {$delay0 + ($k - 1) * $period}]
}

proc uxel::compare::measure_names {cellname} {
    variable tags
    set t [dict get $tags $cellname]
    set names [list tdr_$t tdf_$t tsr_$t tsf_$t tin_$t]
    if {[uxel::bench::out_rail $cellname] eq "VDDH"} {
        lappend names q_$t ilh_$t ill_$t
    }
    return $names
}

# The deck at CORNER of the cells CELLNAMES, their netlists in the dict NETLISTS.
# Each cell has its own input source and a 10 fF load; each up-shifter has its
# own VDDH source, for its energy. Measured on cycle 2 of 4: both delays, input at
# half its rail to output at half its own; output 20-80 % slews; the VDDH charge
# over cycles 2 to 4 and the VDDH current late in each half-cycle (leakage).
proc uxel::compare::deck {corner cellnames netlists} {
    variable tags
    variable period
    variable ncycles
    variable tstep
    set c [uxel::bench::corner $corner]
    set vdd [dict get $c vdd]
    set vddh [dict get $c vddh]
    set tr [uxel::bench::ramp_time]
    set pw [expr {$period / 2.0 - $tr}]
    set t2 [cycle_start 2]
    set tend [cycle_start [expr {$ncycles + 1}]]
    set tstop [expr {$tend + 1e-9}]
    set L [list "* uxel comparison bench at [dict get $c name]: [join $cellnames {, }]"]
    lappend L [uxel::bench::header $corner]
    set seen {}
    foreach name $cellnames {
        set path [dict get $netlists $name]
        if {$path ni $seen} { lappend seen $path; lappend L ".include $path" }
    }
    lappend L "VDD vdd 0 $vdd" "VSS vss 0 0"
    set M {}
    foreach name $cellnames {
        set t [dict get $tags $name]
        set vin [uxel::bench::rail_volts $corner [uxel::bench::in_rail $name]]
        set vout [uxel::bench::rail_volts $corner [uxel::bench::out_rail $name]]
        set nets [dict create IN in_$t OUT out_$t VDD vdd VSS vss TIEHI vdd]
        set up [expr {[uxel::bench::out_rail $name] eq "VDDH"}]
        if {$up} {
            lappend L "VH_$t vh_$t 0 $vddh"
            dict set nets VDDH vh_$t
        }
        lappend L "VIN_$t in_$t 0 PULSE(0 $vin [sci [cycle_start 1]] [sci $tr] [sci $tr] [sci $pw] [sci $period])"
        lappend L [uxel::bench::instance X_$t $name $nets]
        lappend L "CL_$t out_$t 0 [sci [uxel::bench::load $name]]"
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
        if {$up} {
            lappend M ".meas tran q_$t INTEG i(VH_$t) FROM=[sci $t2] TO=[sci $tend]"
            lappend M ".meas tran ilh_$t AVG i(VH_$t) FROM=[sci [expr {$t2 + 0.40 * $period}]] TO=[sci [expr {$t2 + 0.49 * $period}]]"
            lappend M ".meas tran ill_$t AVG i(VH_$t) FROM=[sci [expr {$t2 + 0.90 * $period}]] TO=[sci [expr {$t2 + 0.99 * $period}]]"
        }
    }
    lappend L ".tran [sci $tstep] [sci $tstop]" {*}$M [uxel::bench::control]
    return "[join $L \n]\n"
}

# ---- Figures ---------------------------------------------------------------

# Figures of one cell from the parsed measures (s, J, W). Values that can't be
# right fail: a delay or slew not above 0, an input slew off 0.100 ns by 2 % or
# more, a VDDH energy not above 0.
#
# VDDH energy per cycle: -VDDH times the integral of the cell's VDDH current over
# cycles 2 to 4 (settled low input to settled low input), divided by 3. Leakage
# stays in; its share over one cycle is given beside it (the mean VDDH current
# late in the high and the low half-cycle, times VDDH, times the period).
proc uxel::compare::figures {corner cellname m} {
    variable tags
    variable period
    variable ncycles
    set t [dict get $tags $cellname]
    set c [uxel::bench::corner $corner]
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

# ---- Run -------------------------------------------------------------------

# One corner: a result dict {status ok|error corner NAME cells {NAME {status ok
# figures {...}} | {status error message TEXT}} errors {...}}. A missing netlist
# is that cell's error row; the other cells still run.
proc uxel::compare::run {corner dir} {
    set result [dict create corner $corner status ok errors {} cells {}]
    uxel::bench::corner $corner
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
        set log [uxel::bench::run_ngspice $dir compare [deck $corner $present $netlists]]
        uxel::bench::check_log $log
        uxel::bench::parse_measures $log $expected
    } m]
    if {$failed} {
        foreach name $present {
            dict set result cells $name [dict create status error message "ngspice run: $m"]
        }
        dict lappend result errors "ngspice run at $corner: $m"
    } else {
        foreach name $present {
            if {[catch {figures $corner $name $m} f]} {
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
VDDH [format %.2f [dict get $c vddh]] V, [format %g [dict get $c temp]] C); input 20-80 % slew 0.100 ns, load 10 fF, period 10 ns"]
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

# ---- Command line ----------------------------------------------------------

proc uxel::compare::main {argv} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/compare.tcl CORNER OUTDIR ?-netlist CELL=PATH ...?"
        return 2
    }
    lassign $argv corner dir
    foreach {opt val} [lrange $argv 2 end] {
        if {$opt ne "-netlist" || ![regexp {^([^=]+)=(.+)$} $val -> cellname path]} {
            puts stderr "compare: bad option '$opt $val'"
            return 2
        }
        uxel::bench::set_netlist $cellname $path
    }
    set resfile [file join $dir compare.result]
    file delete -force $resfile
    if {[catch {uxel::bench::corner $corner} msg]} {
        puts "ERROR: $msg"
        puts "compare at $corner: FAILED"
        return 1
    }
    set result [run $corner $dir]
    dict set result run [uxel::bench::run_record "tclsh benches/compare.tcl [join $argv]"]
    uxel::bench::write_result $resfile $result
    puts [table $result]
    if {[dict get $result status] ne "ok"} {
        foreach e [dict get $result errors] { puts "ERROR: $e" }
        puts "compare at $corner: FAILED"
        return 1
    }
    puts "compare at $corner: ok"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::compare::main $::argv]
}
