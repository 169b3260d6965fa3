# tcltest cases for benches/common.tcl, benches/compare.tcl and benches/report.tcl:
# the strict reading of ngspice's output, the comparison deck and its figures, the
# report, and real comparison runs (the extracted uxel_lsup_x1 from the build, and
# a schematic stand-in for uxel_isoand_x1 in tests/cases).
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches report.tcl]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}
# The extracted uxel_lsup_x1: build/extracted/uxel_lsup_x1.spice, as
# 'signoff extract signoff/uxel.toml uxel_lsup_x1' writes it from the layout in
# build/gds (make cells; make check builds it before the tests). When the file is
# missing, the first test that needs it runs that command from the repository's
# root. If the command fails or writes no file, every test that needs the netlist
# fails with the command's output; none passes or drops out. The decks only name
# the file (netlist_path) and need none.
set netlist_path [file join $root build extracted uxel_lsup_x1.spice]
proc extracted_netlist {} {
    global root extract_error
    set path [file join $root build extracted uxel_lsup_x1.spice]
    if {[info exists extract_error]} { error $extract_error }
    if {[file isfile $path]} { return $path }
    set cmd [list signoff extract signoff/uxel.toml uxel_lsup_x1]
    set here [pwd]
    cd $root
    try {
        set rc [catch {exec env PDK_ROOT=[uxel::bench::pdk_root] PDK=ihp-sg13g2 {*}$cmd < /dev/null 2>@1} out]
    } finally {
        cd $here
    }
    if {$rc || ![file isfile $path]} {
        set extract_error "$path missing, and '[join $cmd]' (run in $root) did not write it: [string trim $out]"
        error $extract_error
    }
    return $path
}
set standin [file join $cases bench_isoand_standin.spice]
set rundir [file join $root build tests runs bench]
file delete -force $rundir

# ---- Numbers and ngspice's output ----------------------------------------------
test number-1 {a number as ngspice prints it} { uxel::bench::number -3.028106e-02 x } -0.03028106
test number-2 {nan is no number} { fails {uxel::bench::number nan x} "*'nan' is not a number*" } ok
test number-3 {inf is no number} { fails {uxel::bench::number inf x} "*'inf' is not a number*" } ok
test number-4 {a unit glued on} { fails {uxel::bench::number 3.3V x} "*'3.3V' is not a number*" } ok
test number-5 {an empty value} { fails {uxel::bench::number "" x} "*'' is not a number*" } ok

set goodlog "Circuit: * x\n\nNo. of Data Rows : 12\n\n  Measurements for Transient Analysis\n\ntdr_u               =  4.185006e-10 targ=  1.150184e-08 trig=  1.108334e-08\nq_u                 =  -3.22956e-13 from=  1.10000e-08 to=  4.10000e-08\n\nngspice-45 done\n"
test log-1 {a clean output passes} { uxel::bench::check_log $goodlog } {}
test log-2 {an error line fails, quoted} {
    fails {uxel::bench::check_log "Error: unknown subckt: x_u in_u\n$goodlog"} "*Error: unknown subckt: x_u in_u*"
} ok
test log-3 {a failed measure fails} {
    fails {uxel::bench::check_log "$goodlog .meas tran tdf_u trig v(in_u) failed!\n"} "*failed!*"
} ok
test log-4 {a warning fails} {
    fails {uxel::bench::check_log "Warning: singular matrix\n$goodlog"} "*Warning: singular matrix*"
} ok
test log-5 {an output cut before the data rows fails} {
    fails {uxel::bench::check_log "Circuit: * x\n\nInitial Transient Solution\n"} "*no transient data rows*"
} ok
test log-6 {an empty output fails} { fails {uxel::bench::check_log ""} "*no transient data rows*" } ok

test meas-1 {every expected measure, once} {
    uxel::bench::parse_measures $goodlog {tdr_u q_u}
} {tdr_u 4.185006e-10 q_u -3.22956e-13}
test meas-2 {a missing measure fails} {
    fails {uxel::bench::parse_measures $goodlog {tdr_u q_u tdf_u}} "*measure missing: tdf_u*"
} ok
test meas-3 {a measure not asked for fails} {
    fails {uxel::bench::parse_measures $goodlog {tdr_u}} "*'q_u' was not asked for*"
} ok
test meas-4 {a measure twice fails} {
    fails {uxel::bench::parse_measures "$goodlog$goodlog" {tdr_u q_u}} "*'tdr_u' appears twice*"
} ok
test meas-5 {a non-numeric value fails} {
    fails {uxel::bench::parse_measures [string map {4.185006e-10 4.18e-1O} $goodlog] {tdr_u q_u}} "*measure tdr_u: '4.18e-1O' is not a number*"
} ok
test meas-6 {a cut line fails} {
    fails {uxel::bench::parse_measures [string map {"trig=  1.108334e-08" "trig="} $goodlog] {tdr_u q_u}} "*does not parse*"
} ok
test meas-7 {a garbled key fails} {
    fails {uxel::bench::parse_measures [string map {"from=" "from:"} $goodlog] {tdr_u q_u}} "*does not parse at 'from:'*"
} ok
test meas-8 {a value missing fails} {
    fails {uxel::bench::parse_measures "q_u =\ntdr_u = 1e-10\n" {tdr_u q_u}} "*'q_u =': no value*"
} ok
test meas-9 {names as ngspice prints them (lower case) match mixed-case requests only in lower case} {
    fails {uxel::bench::parse_measures "TDR_U = 1e-10\n" {TDR_U}} "*'tdr_u' was not asked for*"
} ok

# ---- Cells, corners, instances, netlists ---------------------------------------
test corner-1 {the slow corner as the specification names it} {
    dict get [uxel::bench::corner slow] name
} slow_1p08V_3p00V_125C
test corner-2 {an unknown corner fails} { fails {uxel::bench::corner fast} "*unknown corner 'fast'*" } ok
test inst-1 {%VDDH is not read as %VDD followed by H} {
    uxel::bench::instance X_u uxel_lsup_x1 {IN in_u OUT out_u VDD vdd VDDH vh_u VSS vss}
} {X_u in_u out_u vdd vh_u vss uxel_lsup_x1}
test inst-2 {ISO held low, B held high} {
    list [uxel::bench::instance X_i uxel_isoand_x1 {IN a OUT y VDD vdd VSS vss TIEHI vdd TIELO vss}] \
         [uxel::bench::instance X_a sg13g2_and2_1 {IN a OUT x VDD vdd VSS vss TIEHI vdd TIELO vss}]
} {{X_i a vss y vdd vss uxel_isoand_x1} {X_a x a vdd vdd vss sg13g2_and2_1}}
test inst-3 {a net left open fails} {
    fails {uxel::bench::instance X_u uxel_lsup_x1 {IN in_u OUT out_u VDD vdd VSS vss}} "*net left open*%VDDH*"
} ok
test inst-4 {an unknown cell fails} { fails {uxel::bench::cell uxel_foo} "*unknown cell 'uxel_foo'*" } ok
test netlist-1 {a netlist given but missing fails} -body {
    uxel::bench::set_netlist uxel_isoand_x1 [file join $cases bench_no_such_file.spice]
    fails {uxel::bench::netlist uxel_isoand_x1} "*uxel_isoand_x1: netlist*bench_no_such_file.spice missing*"
} -cleanup { set uxel::bench::netlist_override [dict create] } -result ok
test netlist-2 {our cell's netlist is copied into the run folder, the kit's is not} -body {
    uxel::bench::set_netlist uxel_lsup_x1 [extracted_netlist]
    set a [lindex [uxel::bench::stage_netlist uxel_lsup_x1 [file join $rundir stage]] 0]
    set b [lindex [uxel::bench::stage_netlist sg13g2_LevelUp [file join $rundir stage]] 0]
    list [file tail $a] [file isfile $a] [string match */libs.ref/sg13g2_io/spice/sg13g2_io.spi $b]
} -cleanup { set uxel::bench::netlist_override [dict create] } -result {uxel_lsup_x1.spice 1 1}

# ---- ngspice runs: exit status, missing tool -------------------------------------
test run-1 {a non-zero ngspice exit fails} {
    fails {uxel::bench::run_ngspice [file join $rundir quit] q "* exit 3\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 3\n.endc\n.end\n"} \
        "*ngspice exited with status 3*"
} ok
test run-2 {a missing ngspice fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $rundir nobin]
    unset -nocomplain ::auto_execs(ngspice)
    fails {uxel::bench::run_ngspice [file join $rundir nobin] q "* x\n.end\n"} "*ngspice not found*"
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(ngspice)
} -result ok

# ---- The comparison deck and its figures -----------------------------------------
set nl [dict create uxel_lsup_x1 $netlist_path sg13g2_LevelUp /kit/io.spi uxel_isoand_x1 $standin sg13g2_and2_1 /kit/std.spice]
test cdeck-1 {the deck: own VDDH source a shifter, 10 fF loads, 0.1 ns edges, thresholds on each pin's rail} -body {
    set d [uxel::compare::deck typical [uxel::compare::cells] $nl]
    list [regexp -all {\nVH_[uk] vh_[uk] 0 3\.30} $d] [regexp -all {\nCL_[ukia] out_[ukia] 0 1\.000000e-14} $d] \
        [regexp -all {PULSE\(0 1\.2 1\.000000e-09 1\.666667e-10 1\.666667e-10} $d] \
        [regexp {tdr_u TRIG v\(in_u\) VAL=6\.000000e-01 RISE=1 TD=1\.100000e-08 TARG v\(out_u\) VAL=1\.650000e\+00} $d] \
        [regexp {tdr_a TRIG v\(in_a\) VAL=6\.000000e-01 RISE=1 TD=1\.100000e-08 TARG v\(out_a\) VAL=6\.000000e-01} $d] \
        [regexp {q_k INTEG i\(VH_k\) FROM=1\.100000e-08 TO=4\.100000e-08} $d] [regexp -nocase {WHEN} $d]
} -result {2 4 4 1 1 1 0}
test cdeck-2 {the slow corner: mos_ss, 125 C, VDD 1.08 V, VDDH 3.00 V} -body {
    set d [uxel::compare::deck slow [uxel::compare::cells] $nl]
    list [regexp {\.lib cornerMOSlv\.lib mos_ss} $d] [regexp {\.temp 125} $d] [regexp {VDD vdd 0 1\.08} $d] \
        [regexp -all {VH_[uk] vh_[uk] 0 3\.00} $d] [regexp {VAL=5\.400000e-01} $d]
} -result {1 1 1 2 1}
test cdeck-3 {a kit netlist is included once, whatever the cells} -body {
    set d [uxel::compare::deck typical {sg13g2_LevelUp uxel_lsup_x1} [dict create uxel_lsup_x1 $netlist_path sg13g2_LevelUp /kit/io.spi]]
    regexp -all {\.include /kit/io\.spi} $d
} -result 1

set m0 {tdr_u 4.2e-10 tdf_u 5.2e-10 tsr_u 1.6e-10 tsf_u 1.2e-10 tin_u 1.0e-10 q_u -3.0e-13 ilh_u -1e-12 ill_u -1e-12}
proc with {m key value} { dict set m $key $value; return $m }
test fig-1 {figures: VDDH energy = -VDDH * integral / 3 cycles, leakage beside it} -body {
    set f [uxel::compare::figures typical uxel_lsup_x1 $m0]
    list [format %.1f [expr {[dict get $f energy] * 1e15}]] [format %.3g [expr {[dict get $f leak_energy] * 1e15}]]
} -result {330.0 3.3e-05}
test fig-2 {a delay not above 0 fails} {
    fails {uxel::compare::figures typical uxel_lsup_x1 [with $m0 tdf_u -1e-12]} "*delay_fall*is not above 0*"
} ok
test fig-3 {an input slew 1.9 % off 0.100 ns passes} {
    dict get [uxel::compare::figures typical uxel_lsup_x1 [with $m0 tin_u 1.019e-10]] slew_in
} 1.019e-10
test fig-4 {an input slew 2.1 % off 0.100 ns fails} {
    fails {uxel::compare::figures typical uxel_lsup_x1 [with $m0 tin_u 1.021e-10]} "*input 20-80 % slew*is not 0.100 ns*"
} ok
test fig-5 {a VDDH energy not above 0 fails} {
    fails {uxel::compare::figures typical uxel_lsup_x1 [with $m0 q_u 1e-15]} "*VDDH energy per cycle*not above 0*"
} ok
test fig-6 {the AND cells have no VDDH figures} {
    uxel::compare::measure_names sg13g2_and2_1
} {tdr_a tdf_a tsr_a tsf_a tin_a}

# ---- Real comparison runs --------------------------------------------------------
test creal-1 {typical, all four cells (uxel_isoand_x1 as its schematic stand-in): figures for each} -body {
    uxel::bench::set_netlist uxel_lsup_x1 [extracted_netlist]
    uxel::bench::set_netlist uxel_isoand_x1 $standin
    set r [uxel::compare::run typical [file join $rundir typical]]
    set out [list [dict get $r status]]
    foreach c [uxel::compare::cells] {
        set f [dict get $r cells $c figures]
        lappend out [expr {[dict get $f delay_rise] > 20e-12 && [dict get $f delay_rise] < 2e-9
                           && [dict get $f delay_fall] > 20e-12 && [dict get $f delay_fall] < 2e-9}]
    }
    lappend out [expr {[dict get $r cells uxel_lsup_x1 figures energy] > 0.1e-12}]
    lappend out [regexp -all {\n\| (uxel|sg13g2)\w+ \| [0-9.]+ \|} [uxel::compare::table $r]]
} -cleanup { set uxel::bench::netlist_override [dict create] } -result {ok 1 1 1 1 1 4}
test creal-2 {slow, uxel_isoand_x1's netlist missing: an error row, exit 1, the other cells measured} -body {
    set dir [file join $rundir slow]
    proc ::uxel::compare::puts {args} {}
    set rc [uxel::compare::main [list slow $dir -netlist uxel_lsup_x1=[extracted_netlist] -netlist uxel_isoand_x1=[file join $cases bench_no_such_file.spice]]]
    set r [uxel::bench::read_result [file join $dir compare.result]]
    list $rc [dict get $r status] [dict get $r cells uxel_isoand_x1 status] \
        [string match "*bench_no_such_file.spice missing*" [dict get $r cells uxel_isoand_x1 message]] \
        [dict get $r cells uxel_lsup_x1 status] [dict get $r cells sg13g2_LevelUp status] [dict get $r cells sg13g2_and2_1 status] \
        [regexp {\| uxel_isoand_x1 \| ERROR: } [uxel::compare::table $r]]
} -cleanup {
    rename ::uxel::compare::puts {}
    set uxel::bench::netlist_override [dict create]
} -result {1 error error 1 ok ok ok 1}

# ---- The report ------------------------------------------------------------------
proc write_results {dir {drop {}} {garble {}}} {
    set fig {delay_rise 4.2e-10 delay_fall 5.2e-10 slew_rise 1.6e-10 slew_fall 1.2e-10 slew_in 1e-10}
    set up [concat $fig {energy 3.5e-13 leak_power 1e-12 leak_energy 1e-20}]
    foreach ck {typical slow} {
        set cells [dict create uxel_lsup_x1 [dict create status ok figures $up] \
            sg13g2_LevelUp [dict create status ok figures [dict replace $up delay_rise 5.6e-10 energy 7e-13]] \
            uxel_isoand_x1 [dict create status ok figures $fig] sg13g2_and2_1 [dict create status ok figures $fig]]
        uxel::bench::write_result [file join $dir $ck compare.result] \
            [dict create corner $ck status ok errors {} cells $cells netlists {}]
        foreach cell {uxel_lsup_x1 sg13g2_LevelUp} {
            uxel::bench::write_result [file join $dir $ck toggle_$cell.result] \
                [dict create corner $ck cell $cell status ok rate 1.4e9 resolution 0.6e6]
        }
    }
    foreach f $drop { file delete [file join $dir $f] }
    foreach f $garble { uxel::bench::write_file [file join $dir $f] "status ok \{\n" }
}
test report-1 {all results: the table, the generated-by line, the run line, no failures} -body {
    set dir [file join $rundir report1]
    write_results $dir
    lassign [uxel::report::build $dir "make bench"] text failures
    list [llength $failures] [string match "<!-- Generated by `make bench`*docs/performance.md*" $text] \
        [regexp {\nRun: `make bench`, git [0-9a-f]+} $text] \
        [regexp {\| delay rise, IN 50 % to OUT 50 % \(ns\) \| 0\.420 \| 0\.560 \| 0\.75 \| 0\.420 \| 0\.560 \| 0\.75 \|} $text] \
        [regexp {\| toggle rate, last reached \(MHz\) \| 1400\.0 \| 1400\.0 \| 1\.00 \|} $text] \
        [regexp {None: every run above passed} $text] \
        [regexp {\| hand estimate of the toggle rate from delay and slew \(MHz\) \| 833\.3 \| 750\.0 \| 1\.11 \| } $text]
} -result {0 1 1 1 1 1 1}
test report-2 {a missing toggle result: an error cell, a failure, exit 1} -body {
    set dir [file join $rundir report2]
    write_results $dir slow/toggle_uxel_lsup_x1.result
    proc ::uxel::report::puts {args} {}
    set rc [uxel::report::main [list $dir [file join $dir performance.md]]]
    rename ::uxel::report::puts {}
    set text [uxel::bench::read_file [file join $dir performance.md]]
    list $rc [regexp {\| toggle rate, last reached \(MHz\) \| 1400\.0 \| 1400\.0 \| 1\.00 \| error \| 1400\.0 \| - \|} $text] \
        [regexp {\n- toggle rate of uxel_lsup_x1 at slow: file .*toggle_uxel_lsup_x1\.result missing} $text]
} -result {1 1 1}
test report-3 {a garbled compare result: error cells and a failure} -body {
    set dir [file join $rundir report3]
    write_results $dir {} typical/compare.result
    lassign [uxel::report::build $dir "make bench"] text failures
    list [llength $failures] [string match "*does not parse*" [lindex $failures 0]] \
        [regexp {\| delay rise, IN 50 % to OUT 50 % \(ns\) \| error \| error \| - \| 0\.420 \|} $text]
} -result {1 1 1}
test report-4 {a compare run with the isoand netlist missing shows as such} -body {
    set dir [file join $rundir report4]
    write_results $dir
    set r [uxel::bench::read_result [file join $dir typical compare.result]]
    dict set r status error
    dict set r errors [list "uxel_isoand_x1: netlist x missing"]
    dict set r cells uxel_isoand_x1 [dict create status error message "uxel_isoand_x1: netlist x missing"]
    uxel::bench::write_result [file join $dir typical compare.result] $r
    lassign [uxel::report::build $dir "make bench"] text failures
    list $failures [regexp {\| delay rise, A 50 % to Y 50 % \(ns\) \| error \| 0\.420 \| - \| 0\.420 \|} $text]
} -result {{{compare at typical: uxel_isoand_x1: netlist x missing}} 1}

cleanupTests
