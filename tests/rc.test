# ============================================================================
# rc.test: jumper resistance of the rc netlists against hand values
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches common.tcl]
source [file join $root tests listed_misses.tcl]

set typ typ_1p20V_3p30V_25C
set rundir [file join $root build tests runs rc]
file delete -force $rundir

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# The build's netlist of CELL (make test builds make extract first)
proc netlist_text {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file isfile $path]} { error "$path missing: run make extract" }
    return [uxel::bench::read_file $path]
}

# ---- Netlist reading ---------------------------------------------------------

# Resistors and MOS devices of subcircuit NAME: {resistors devices}, resistors
# as {name node node ohms}, devices as {name d g s b model}. A resistor value
# that is no plain number, or a cut subcircuit, fails.
proc read_rc {text name} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set res {}
    set devs {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $w 1] $name]} { set inside 1; continue }
        if {$head eq ".ends" && $inside == 1} { set inside 2; continue }
        if {$inside != 1} { continue }
        switch -glob -- $head {
            r* {
                if {[llength $w] != 4} { error "$name: resistor line '$line' is not R N1 N2 VALUE" }
                lappend res [list [lindex $w 0] [lindex $w 1] [lindex $w 2] [uxel::bench::number [lindex $w 3] "$name [lindex $w 0]"]]
            }
            x* { lappend devs [lrange $w 0 5] }
        }
    }
    if {$inside != 2} { error "$name: subcircuit not found whole" }
    return [list $res $devs]
}

# The gate node of the one device of MODEL whose gate is a piece of net NET
proc gate_of {devs model net} {
    set out {}
    foreach d $devs {
        lassign $d - - g - - m
        if {$m eq $model && [regexp -nocase "^${net}(__\\S+)?\$" $g]} { lappend out $g }
    }
    if {[llength $out] != 1} { error "[llength $out] $model devices with a gate on $net, not one" }
    return [lindex $out 0]
}

# The resistance between nodes A and B of the resistors RES alone, by a DC run
# with 1 mA driven from A to B (a second simulation, not a reduction by hand)
proc resistance {res a b dir} {
    # only the resistors that A reaches, so that no other net floats
    set reach [list [string tolower $a]]
    set more 1
    while {$more} {
        set more 0
        foreach r $res {
            set n1 [string tolower [lindex $r 1]]
            set n2 [string tolower [lindex $r 2]]
            if {($n1 in $reach) != ($n2 in $reach)} { lappend reach $n1 $n2; set more 1 }
        }
        set reach [lsort -unique $reach]
    }
    if {[string tolower $b] ni $reach} { error "no resistor path from $a to $b" }
    set L [list "* rc.test: resistance between $a and $b"]
    foreach r $res {
        lassign $r name n1 n2 ohms
        if {[string tolower $n1] ni $reach} { continue }
        lappend L "$name [string tolower $n1] [string tolower $n2] [uxel::bench::sci $ohms]"
    }
    lappend L "VB [string tolower $b] 0 0" "IA 0 [string tolower $a] 1e-3"
    lappend L ".control" "set num_threads=1" "op" "print v([string tolower $a])" "quit" ".endc" ".end"
    set log [uxel::bench::run_ngspice $dir resistance "[join $L \n]\n"]
    uxel::bench::check_log $log 0
    if {![regexp -line {^v\([^)]*\)\s*=\s*(\S+)\s*$} $log -> v]} { error "no voltage printed in $dir" }
    return [expr {[uxel::bench::number $v "v($a)"] / 1e-3}]
}

test read-1 {a resistor value that is no number fails} {
    fails {read_rc ".subckt c A B\nR1 A B 1k\n.ends c\n" c} "*R1: '1k' is not a number*"
} ok
test read-2 {a cut subcircuit fails} {
    fails {read_rc ".subckt c A B\nR1 A B 10\n" c} "*not found whole*"
} ok
test read-3 {a gate found twice fails} {
    fails {gate_of {{X0 d ISO s b sg13_lv_nmos} {X1 d ISO__p1 s b sg13_lv_nmos}} sg13_lv_nmos ISO} "2 sg13_lv_nmos devices*"
} ok
test read-4 {two resistors in series and two in parallel, by the DC run; another net is left out} -body {
    list [format %.3f [resistance {{R1 a m 10} {R2 m b 20} {R3 x y 5}} a b [file join $rundir r4a]]] \
        [format %.3f [resistance {{R1 a b 10} {R2 a b 40}} a b [file join $rundir r4b]]]
} -result {30.000 8.000}
test read-5 {nodes with no resistor path between them fail} {
    fails {resistance {{R1 a m 10} {R2 x b 20}} a b [file join $rundir r5]} "no resistor path from a to b"
} ok

# ---- The ISO jumper of uxel_isoand_x1 ------------------------------------------
# ISO runs from its pin above the VDD rail through a Cont at (2.42, 4.40), down
# the GatPoly jumper to a Cont at (2.42, 3.015), then in Metal1 to the Cont on
# MN12's gate 1 at 1.44 and its gate (cells/uxel_isoand_x1/uxel_isoand_x1.tcl,
# read back from the built GDS):
#   GatPoly between the jumper's Conts: pads 0.30 wide, 0.07 each beyond the
#   Cont (0.233 sq twice), body 0.20 wide from 3.165 to 4.25 (5.425 sq): 5.89 sq
#   GatPoly below MN12's gate Cont: pad 0.07 / 0.30 and 0.13 wide from 1.29
#   down to the Activ at 1.22 (0.233 + 0.538 sq): 0.77 sq
#   Metal1: pin link 0.415 / 0.20, down the jumper's foot 1.735 / 0.26 and over
#   to MN12's gate Cont 0.55 / 0.16: 12.2 sq
# Three Conts on GatPoly lie in series.
variable iso_poly_sq  [expr {5.89 + 0.77}]
variable iso_metal_sq 12.2
variable iso_conts    3

# The kit's ITF (libs.tech/parasitics/itf/sg13g2_typ.itf): GatPoly RPSQ 7.0,
# Cont on GatPoly RPV 15.0. Magic's extraction deck (ihp-sg13g2-extract.tech):
# Metal1 0.110 ohm/sq, contact pc 15 ohm, and no resist line for GatPoly.
proc iso_hand {poly_ohm_sq} {
    return [expr {$::iso_conts * 15.0 + $poly_ohm_sq * $::iso_poly_sq + 0.110 * $::iso_metal_sq}]
}

proc iso_netlist_ohms {} {
    lassign [read_rc [netlist_text uxel_isoand_x1] uxel_isoand_x1] res devs
    if {[llength $res] == 0} { error "uxel_isoand_x1 holds no resistor: not an rc netlist" }
    return [resistance $res ISO [gate_of $devs sg13_lv_nmos ISO] [file join $::rundir iso]]
}

test jumper-1 {ISO pin to MN12's gate: the netlist holds three Conts and the Metal1, within 3 % of Magic's deck by hand} -body {
    set r [iso_netlist_ohms]
    set hand [iso_hand 0.0]
    puts [format "ISO pin to MN12 gate 1: netlist %.2f ohm, Magic's deck by hand %.2f ohm" $r $hand]
    expr {abs($r / $hand - 1) < 0.03}
} -result 1
test jumper-2 {ISO pin to MN12's gate against the ITF by hand (GatPoly 7 ohm/sq)} -body {
    set r [iso_netlist_ohms]
    set hand [iso_hand 7.0]
    set ratio [expr {$r / $hand}]
    uxel::listed::verdict [file join $::cases rc_listed_misses.txt] jumper-2 [expr {abs($ratio - 1) < 0.1}] $ratio \
        [format "netlist %.2f ohm, ITF by hand %.2f ohm, ratio %.3f" $r $hand $ratio]
} -result ok
test jumper-3 {the hand values part by a factor near 2, so a lost GatPoly share or a lost Cont is caught} -body {
    list [format %.1f [iso_hand 0.0]] [format %.1f [iso_hand 7.0]]
} -result {46.3 93.0}

# ---- The GatPoly share in a second simulation -----------------------------------
# ISO rises and falls with A high, Y into 10 fF, once on the netlist as extracted
# and once with the GatPoly share of the ITF added to the jumper's resistor
# between the two gate pieces. Returns {fall rise} delays in s.
proc iso_delays {text tag} {
    set netlist [file join $::rundir delay $tag.spice]
    uxel::bench::write_file $netlist $text
    set ramp [uxel::bench::ramp_time]
    set L [list "* rc.test: ISO to Y of uxel_isoand_x1, $tag" [uxel::bench::header $::typ] ".include $netlist"]
    lappend L "VDD vdd 0 1.2" "VSS vss 0 0" "VA a 0 1.2"
    lappend L "VISO iso 0 PULSE(0 1.2 1n [uxel::bench::sci $ramp] [uxel::bench::sci $ramp] 2n 4n)"
    lappend L "X1 a iso y vdd vss uxel_isoand_x1" "CL y 0 10f" ".tran 1p 5n 0 1p"
    lappend L ".meas tran dfall TRIG v(iso) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1"
    lappend L ".meas tran drise TRIG v(iso) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1"
    lappend L [uxel::bench::control]
    set log [uxel::bench::run_ngspice [file join $::rundir delay] $tag "[join $L \n]\n"]
    uxel::bench::check_log $log
    set m [uxel::bench::parse_measures $log {dfall drise}]
    return [list [dict get $m dfall] [dict get $m drise]]
}
# TEXT with OHMS added to its one resistor between nodes A and B
proc add_ohms {text a b ohms} {
    lassign [read_rc $text uxel_isoand_x1] res
    set hits {}
    foreach r $res {
        lassign $r name n1 n2
        if {[string equal -nocase "$n1 $n2" "$a $b"] || [string equal -nocase "$n1 $n2" "$b $a"]} { lappend hits $r }
    }
    if {[llength $hits] != 1} { error "[llength $hits] resistors between $a and $b, not one" }
    lassign [lindex $hits 0] name n1 n2 was
    set out {}
    set done 0
    foreach line [split $text \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $name} {
            set line "$name $n1 $n2 [format %.6g [expr {$was + $ohms}]]"
            incr done
        }
        lappend out $line
    }
    if {$done != 1} { error "resistor $name found $done times" }
    return [join $out \n]
}
test share-1 {adding the ITF's GatPoly share to ISO moves the ISO to Y delays by under 1 %} -body {
    set text [netlist_text uxel_isoand_x1]
    lassign [read_rc $text uxel_isoand_x1] res devs
    set gate_n [gate_of $devs sg13_lv_nmos ISO]
    set gate_p [gate_of $devs sg13_lv_pmos ISO]

    # The jumper's GatPoly ends on MP12's gate, between the ISO pin and that
    # gate piece; MN12's stub lies between the two gate pieces.
    set more [add_ohms $text ISO $gate_p [expr {7.0 * 5.89}]]
    set more [add_ohms $more $gate_n $gate_p [expr {7.0 * 0.77}]]
    lassign [iso_delays $text extracted] f0 r0
    lassign [iso_delays $more gatpoly] f1 r1
    puts [format "ISO to Y, as extracted: fall %.2f ps, rise %.2f ps; with the GatPoly share: fall %.2f ps, rise %.2f ps" \
        [expr {$f0 * 1e12}] [expr {$r0 * 1e12}] [expr {$f1 * 1e12}] [expr {$r1 * 1e12}]]
    list [expr {$f1 > $f0 && abs($f1 / $f0 - 1) < 0.01}] [expr {$r1 > $r0 && abs($r1 / $r0 - 1) < 0.01}]
} -result {1 1}
test share-2 {a resistor that is not there fails} {
    fails {add_ohms [netlist_text uxel_isoand_x1] ISO Y 10} "0 resistors between ISO and Y, not one"
} ok

cleanupTests
