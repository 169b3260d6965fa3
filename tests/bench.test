# tcltest cases for benches/common.tcl, benches/compare.tcl and benches/report.tcl:
# the strict reading of ngspice's output, the comparison deck and its figures, the
# report, and real comparison runs (the extracted uxel_lsup_x1 from the build, and
# a schematic stand-in for uxel_isoand_x1 in tests/cases). At the end, a second
# source for each figure the bench reports: the kit's Liberty for the delays and
# slews (sg13g2_and2_1 at typical), a hand calculation for the VDDH energy per
# cycle (an ideal switch, tests/cases/bench_ideal_vddh_switch.spice).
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

# ---- Delay and slew against a second source: the kit's Liberty -------------------
# The bench's own measurement (uxel::compare::run: its deck, its ngspice run, its
# parsing and figures) on the kit's sg13g2_and2_1 (kit SPICE) alone, at typical,
# with the bench's own input edge (a straight ramp, 20-80 % in 0.100 ns) and load
# (10 fF), beside the kit's Liberty at typ_1p20V_25C (cell sg13g2_and2_1, pin X,
# related pin A, B high in both): cell_rise, cell_fall, rise_transition,
# fall_transition. The table's header: delays at 50 %, slews 20-80 %, derate 1, so a
# table transition is the 20-80 % time itself; the reader converts any other
# thresholds for a straight ramp. 0.100 ns lies between the table's input
# transitions 0.0966 and 0.174 ns, 10 fF between its loads 0.001 and 0.0234 pF:
# bilinear interpolation, no extrapolation.
#
# Band, fixed before the first run: each figure within 25 % of its own table
# value. A factor of 2 (0.5x or 2x) lies far outside. 25 % leaves room for what
# differs between the two sources: the table's characterisation (its netlist and
# input wave) against the kit SPICE and a straight ramp, and the interpolation.
# Sense: the bench's rise above its fall where the table's is (or below where it
# is below); at this point the table's rise and fall differ by 12 % (delays) and
# 29 % (slews), so a swapped edge turns the order. Where the table's rise and fall
# differ by more than the band (the slews), also: rise closer to the table's rise
# than to its fall, and fall closer to its fall.
set libfile [uxel::bench::kit_file libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]

# Liberty text without /* */ comments and line continuations.
proc lib_clean {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    return $text
}

# The body of the group that opens at index OPEN (a brace) of TEXT.
proc lib_close {text open what} {
    set depth 0
    set i $open
    while {[regexp -start $i -indices {[{}]} $text pos]} {
        set p [lindex $pos 0]
        if {[string index $text $p] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $text [expr {$open + 1}] [expr {$p - 1}]] }
        set i [expr {$p + 1}]
    }
    error "$what: group not closed"
}

# The bodies of every group in TEXT whose head matches HEAD, a regexp without
# capturing parentheses (e.g. {timing\s*\(\s*\)}).
proc lib_groups {text head what} {
    set bodies {}
    foreach m [regexp -all -inline -indices -- "(?:^|\[^A-Za-z0-9_\])${head}\\s*\\\{" $text] {
        lappend bodies [lib_close $text [lindex $m 1] $what]
    }
    return $bodies
}

# The one such group; none or more than one fails.
proc lib_group {text head what} {
    set b [lib_groups $text $head $what]
    if {[llength $b] != 1} { error "$what: found [llength $b] times, want once" }
    return [lindex $b 0]
}

# The value of the simple attribute NAME (quotes taken off); it must appear once.
proc lib_attr {text name what} {
    set m [regexp -all -inline -- "(?:^|\[\\s;\{\])${name}\\s*:(\[^;\\n\]*);" $text]
    if {[llength $m] != 2} { error "$what: attribute $name found [expr {[llength $m] / 2}] times, want once" }
    return [string trim [lindex $m 1] "\" \t"]
}

# The library's header: units (only 1 ns and 1 pF are taken), delay thresholds
# (must be 50 %, where the bench measures), and for each edge the factor from a
# table transition to the 20-80 % time of a straight ramp:
# derate x 60 / (upper - lower threshold, %).
proc lib_header {text} {
    if {![regexp -indices {(?:^|[^A-Za-z0-9_])cell\s*\(} $text at]} { error "Liberty: no cell" }
    set head [string range $text 0 [lindex $at 0]]
    set h [dict create]
    foreach n {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        dict set h $n [uxel::bench::number [lib_attr $head $n "Liberty header"] "Liberty header $n"]
    }
    foreach n {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        if {[dict get $h $n] != 50} { error "Liberty header: $n is [dict get $h $n] %, the bench measures at 50 %" }
    }
    set tu [lib_attr $head time_unit "Liberty header"]
    if {$tu ne "1ns"} { error "Liberty header: time_unit '$tu', not 1ns" }
    dict set h time_unit 1e-9
    set cu [regexp -all -inline {capacitive_load_unit\s*\(([^)]*)\)\s*;} $head]
    if {[llength $cu] != 2 || [string map {" " ""} [lindex $cu 1]] ne "1,pf"} {
        error "Liberty header: capacitive_load_unit not (1,pf) once"
    }
    dict set h cap_unit 1e-12
    set derate [dict get $h slew_derate_from_library]
    if {$derate <= 0} { error "Liberty header: slew_derate_from_library $derate is not above 0" }
    foreach e {rise fall} {
        set lo [dict get $h slew_lower_threshold_pct_$e]
        set hi [dict get $h slew_upper_threshold_pct_$e]
        if {$lo < 0 || $hi > 100 || $lo >= $hi} { error "Liberty header: slew thresholds of the $e edge $lo % and $hi %" }
        dict set h to2080_$e [expr {$derate * 60.0 / ($hi - $lo)}]
    }
    return $h
}

# One table of a timing group: {index_1 {...} index_2 {...} values {{row} ...}}.
# A missing or repeated table, index or values, a garbled number, a row or a
# column too many or too few, or an index not strictly rising fails.
proc lib_table {timing name} {
    set what "table $name"
    set body [lib_group $timing "${name}\\s*\\(\\s*\[A-Za-z0-9_\]*\\s*\\)" $what]
    set t [dict create]
    foreach k {index_1 index_2} {
        set m [regexp -all -inline -- "(?:^|\[^A-Za-z0-9_\])${k}\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $body]
        if {[llength $m] != 2} { error "$what: $k found [expr {[llength $m] / 2}] times, want once" }
        set idx {}
        foreach w [split [lindex $m 1] ,] { lappend idx [uxel::bench::number [string trim $w] "$what, $k"] }
        if {[llength $idx] < 2} { error "$what: $k has fewer than 2 points" }
        for {set i 1} {$i < [llength $idx]} {incr i} {
            if {[lindex $idx $i] <= [lindex $idx $i-1]} { error "$what: $k does not rise at point $i" }
        }
        dict set t $k $idx
    }
    set m [regexp -all -inline {(?:^|[^A-Za-z0-9_])values\s*\(([^)]*)\)\s*;} $body]
    if {[llength $m] != 2} { error "$what: values found [expr {[llength $m] / 2}] times, want once" }
    set inner [lindex $m 1]
    regsub -all {"[^"]*"} $inner {} rest
    if {[string trim [string map {, ""} $rest]] ne ""} { error "$what: values garbled near '[string trim $rest]'" }
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $inner] {
        set r {}
        foreach w [split $row ,] { lappend r [uxel::bench::number [string trim $w] "$what, values"] }
        if {[llength $r] != [llength [dict get $t index_2]]} {
            error "$what: row [llength $rows] has [llength $r] values, index_2 [llength [dict get $t index_2]]"
        }
        lappend rows $r
    }
    if {[llength $rows] != [llength [dict get $t index_1]]} {
        error "$what: [llength $rows] rows, index_1 [llength [dict get $t index_1]]"
    }
    dict set t values $rows
    return $t
}

# The arc RELATED -> PIN of CELL in the Liberty TEXT: {header {...} tables {cell_rise
# {...} cell_fall {...} rise_transition {...} fall_transition {...}}}. It must be one
# positive_unate timing group.
proc lib_arc {text cell pin related} {
    set text [lib_clean $text]
    set arc [dict create header [lib_header $text]]
    set c [lib_group $text "cell\\s*\\(\\s*\"?${cell}\"?\\s*\\)" "Liberty cell $cell"]
    set p [lib_group $c "pin\\s*\\(\\s*\"?${pin}\"?\\s*\\)" "cell $cell, pin $pin"]
    set arcs {}
    foreach t [lib_groups $p {timing\s*\(\s*\)} "cell $cell, pin $pin, timing"] {
        if {[lib_attr $t related_pin "cell $cell, pin $pin, timing"] eq $related} { lappend arcs $t }
    }
    if {[llength $arcs] != 1} { error "cell $cell, pin $pin: timing from $related found [llength $arcs] times, want once" }
    set t [lindex $arcs 0]
    set sense [lib_attr $t timing_sense "cell $cell, pin $pin, timing from $related"]
    if {$sense ne "positive_unate"} { error "cell $cell, pin $pin, timing from $related: timing_sense $sense, not positive_unate" }
    foreach n {cell_rise cell_fall rise_transition fall_transition} { dict set arc tables $n [lib_table $t $n] }
    return $arc
}

# Where X lies on the index IDX: {i f}, between points i and i + 1 at the fraction
# f. Outside the index fails (no extrapolation).
proc lib_bracket {idx x what} {
    if {$x < [lindex $idx 0] || $x > [lindex $idx end]} {
        error "$what [format %.6g $x] outside the table ([lindex $idx 0] to [lindex $idx end])"
    }
    for {set i 0} {$i < [llength $idx] - 2} {incr i} {
        if {$x <= [lindex $idx $i+1]} { break }
    }
    set a [lindex $idx $i]
    set b [lindex $idx $i+1]
    return [list $i [expr {($x - $a) / ($b - $a)}]]
}

# Bilinear interpolation of table TAB at index_1 X1 and index_2 X2 (table units).
proc lib_interp {tab x1 x2} {
    lassign [lib_bracket [dict get $tab index_1] $x1 "input transition"] i f
    lassign [lib_bracket [dict get $tab index_2] $x2 "load"] j g
    set v [dict get $tab values]
    set a [lindex $v $i $j]
    set b [lindex $v $i $j+1]
    set c [lindex $v $i+1 $j]
    set d [lindex $v $i+1 $j+1]
    return [expr {(1 - $f) * ((1 - $g) * $a + $g * $b) + $f * ((1 - $g) * $c + $g * $d)}]
}

# The table's figures, in s, where the bench stands: input 20-80 % time SLEW_IN (s)
# and load CLOAD (F). A positive-unate arc: the output's rise follows the input's
# rise, so each edge takes the input transition of its own thresholds.
proc lib_reference {arc slew_in cload} {
    set h [dict get $arc header]
    set tu [dict get $h time_unit]
    set load [expr {$cload / [dict get $h cap_unit]}]
    set ref [dict create]
    foreach {key tab e} {delay_rise cell_rise rise delay_fall cell_fall fall
                         slew_rise rise_transition rise slew_fall fall_transition fall} {
        set k [dict get $h to2080_$e]
        set v [lib_interp [dict get $arc tables $tab] [expr {$slew_in / $tu / $k}] $load]
        if {[string match slew_* $key]} { set v [expr {$v * $k}] }
        dict set ref $key [expr {$v * $tu}]
    }
    return $ref
}

proc ns {t} { return "[format %.4f [expr {$t * 1e9}]] ns" }

# Bench figures RISE and FALL (s) of one kind (WHAT: delay or slew) against reference
# values REF_RISE and REF_FALL (s), BAND a fraction: each within BAND of its own
# reference; rise above fall where the reference's is, below where it is below; where
# the references differ by more than BAND, each closer to its own reference than to
# the other edge's. Returns ok or the reasons.
proc versus {what rise fall ref_rise ref_fall band} {
    foreach v [list $rise $fall $ref_rise $ref_fall] {
        if {![string is double -strict $v] || $v <= 0} { return "$what: '$v' is no time above 0" }
    }
    set bad {}
    foreach {e v r} [list rise $rise $ref_rise fall $fall $ref_fall] {
        set q [expr {$v / $r}]
        if {$q < 1 - $band || $q > 1 + $band} {
            lappend bad "$what $e [ns $v] is [format %.3f $q]x the reference [ns $r], outside 1 +- $band"
        }
    }
    if {$ref_rise != $ref_fall && (($rise > $fall) != ($ref_rise > $ref_fall))} {
        lappend bad "$what: rise [ns $rise] and fall [ns $fall] in the other order than the reference's [ns $ref_rise] and [ns $ref_fall]"
    }
    if {max($ref_rise, $ref_fall) / min($ref_rise, $ref_fall) - 1 > $band} {
        if {abs($rise - $ref_rise) >= abs($rise - $ref_fall)} { lappend bad "$what rise [ns $rise] is not closer to the reference's rise [ns $ref_rise] than to its fall [ns $ref_fall]" }
        if {abs($fall - $ref_fall) >= abs($fall - $ref_rise)} { lappend bad "$what fall [ns $fall] is not closer to the reference's fall [ns $ref_fall] than to its rise [ns $ref_rise]" }
    }
    if {[llength $bad] == 0} { return ok }
    return [join $bad "; "]
}

# Listed misses of this file: tests that stay in and run, print as a miss and do not
# fail, with the reason in tests/cases/bench_listed_misses.txt. A listed test that
# passes fails, so the list is kept true.
proc bench_listed_miss {name} {
    foreach line [split [uxel::bench::read_file [file join $::cases bench_listed_misses.txt]] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> n why] && $n eq $name} { return $why }
    }
    return ""
}
proc bench_verdict {name verdict detail} {
    set why [bench_listed_miss $name]
    if {$verdict eq "ok" && $why eq ""} { return ok }
    if {$verdict eq "ok"} { return "$name is a listed miss but passes ($detail): take it off tests/cases/bench_listed_misses.txt" }
    if {$why eq ""} { return "$verdict ($detail)" }
    puts "LISTED MISS $name: $verdict ($detail) ($why)"
    return ok
}

set libtext [uxel::bench::read_file $libfile]
test lib-1 {the kit's header: 1 ns, 1 pF, delays at 50 %, slews 20-80 % with derate 1} -body {
    set h [lib_header [lib_clean $libtext]]
    list [dict get $h time_unit] [dict get $h cap_unit] [dict get $h to2080_rise] [dict get $h to2080_fall]
} -result {1e-9 1e-12 1.0 1.0}
test lib-2 {slew thresholds 10-90 % with derate 0.5: a table transition is 0.375x the 20-80 % time} -body {
    set t [string map {"slew_derate_from_library : 1;" "slew_derate_from_library : 0.5;"
        "slew_lower_threshold_pct_rise : 20;" "slew_lower_threshold_pct_rise : 10;"
        "slew_upper_threshold_pct_rise : 80;" "slew_upper_threshold_pct_rise : 90;"} $libtext]
    set h [lib_header [lib_clean $t]]
    list [dict get $h to2080_rise] [dict get $h to2080_fall]
} -result {0.375 0.5}
test lib-3 {a delay threshold off 50 % fails} {
    fails {lib_header [lib_clean [string map {"output_threshold_pct_fall : 50;" "output_threshold_pct_fall : 40;"} $libtext]]} \
        "*output_threshold_pct_fall is 40.0 %, the bench measures at 50 %*"
} ok
test lib-4 {a missing derate fails} {
    fails {lib_header [lib_clean [string map {"slew_derate_from_library : 1;" ""} $libtext]]} \
        "*attribute slew_derate_from_library found 0 times*"
} ok
test lib-5 {a garbled header number fails} {
    fails {lib_header [lib_clean [string map {"slew_upper_threshold_pct_fall : 80;" "slew_upper_threshold_pct_fall : 8O;"} $libtext]]} \
        "*slew_upper_threshold_pct_fall: '8O' is not a number*"
} ok
test lib-6 {the A -> X arc of sg13g2_and2_1: four 7 x 7 tables, corner values as printed} -body {
    set arc [lib_arc $libtext sg13g2_and2_1 X A]
    set out {}
    foreach n {cell_rise cell_fall rise_transition fall_transition} {
        set t [dict get $arc tables $n]
        lappend out [llength [dict get $t index_1]] [llength [dict get $t index_2]] [lindex [dict get $t values] 0 0] [lindex [dict get $t values] 6 6]
    }
    set out
} -result {7 7 0.0662975 1.2022 7 7 0.0563805 1.01289 7 7 0.0187772 1.22163 7 7 0.0147553 0.91841}
test lib-7 {interpolation: a grid point gives its value, a centre the mean of its four} -body {
    set t [dict get [lib_arc $libtext sg13g2_and2_1 X A] tables cell_rise]
    list [lib_interp $t 0.174 0.039] [format %.7f [lib_interp $t [expr {(0.0966 + 0.174) / 2}] [expr {(0.0234 + 0.039) / 2}]]] \
        [format %.7f [expr {(0.168245 + 0.211872 + 0.190195 + 0.234048) / 4}]] [lib_interp $t 2.5074 0.3]
} -result {0.234048 0.2010900 0.2010900 1.2022}
test lib-8 {a load 1 % past the table's last, 0.3 pF, fails (no extrapolation)} {
    fails {lib_interp [dict get [lib_arc $libtext sg13g2_and2_1 X A] tables cell_fall] 0.1 0.303} "*load 0.303 outside the table (0.001 to 0.3)*"
} ok
test lib-9 {an input transition 1 % below the table's first, 0.0186 ns, fails} {
    fails {lib_interp [dict get [lib_arc $libtext sg13g2_and2_1 X A] tables cell_fall] 0.018414 0.01} "*input transition 0.018414 outside the table*"
} ok
test lib-10 {a missing table fails} {
    fails {lib_arc [string map {"fall_transition (TIMING" "fall_trans (TIMING"} $libtext] sg13g2_and2_1 X A} \
        "*table fall_transition: found 0 times, want once*"
} ok
test lib-11 {a garbled number in a table fails} {
    fails {lib_arc [string map {0.0804981 0.08O4981} $libtext] sg13g2_and2_1 X A} "*table fall_transition, values: '0.08O4981' is not a number*"
} ok
test lib-12 {a value missing from a row fails} {
    fails {lib_arc [string map {"0.0984872, 0.168245, " "0.0984872, "} $libtext] sg13g2_and2_1 X A} "*table cell_rise: row 1 has 6 values, index_2 7*"
} ok
test lib-13 {a row missing fails} {
    fails {lib_arc [string map {"\"0.0984872, 0.168245, 0.211872, 0.283658, 0.403311, 0.603293, 0.934841\", \\" ""} $libtext] sg13g2_and2_1 X A} \
        "*table cell_rise: 6 rows, index_1 7*"
} ok
test lib-14 {a garbled index fails} {
    fails {lib_arc [string map {"index_2 (\"0.001, 0.0234," "index_2 (\"0.001, 0.0234 0.03,"} $libtext] sg13g2_and2_1 X A} \
        "*index_2: '0.0234 0.03' is not a number*"
} ok
test lib-15 {a cell not in the Liberty fails} {
    fails {lib_arc $libtext sg13g2_and2_9 X A} "*Liberty cell sg13g2_and2_9: found 0 times*"
} ok
test lib-16 {no arc from A fails} {
    fails {lib_arc [string map {"related_pin : \"A\";" "related_pin : \"C\";"} $libtext] sg13g2_and2_1 X A} "*timing from A found 0 times*"
} ok
test lib-17 {a missing Liberty file fails} {
    fails {lib_arc [uxel::bench::read_file [file join $cases bench_no_such_file.lib]] sg13g2_and2_1 X A} "*bench_no_such_file.lib missing*"
} ok
test lib-18 {the table's figures where the bench stands (0.100 ns, 10 fF), in s} -body {
    set r [lib_reference [lib_arc $libtext sg13g2_and2_1 X A] 0.1e-9 10e-15]
    set out {}
    dict for {k v} $r { lappend out $k [format %.4f [expr {$v * 1e9}]] }
    set out
} -result {delay_rise 0.1275 delay_fall 0.1139 slew_rise 0.0554 slew_fall 0.0429}

test libvs-1 {figures equal to their references pass} { versus delay 100e-12 88e-12 100e-12 88e-12 0.25 } ok
test libvs-2 {a rise 1 % past 1.25x fails} {
    string match "delay rise*1.262x*outside*" [versus delay 126.25e-12 88e-12 100e-12 88e-12 0.25]
} 1
test libvs-3 {a fall 1 % below 0.75x fails} {
    string match "delay fall*0.742x*outside*" [versus delay 100e-12 [expr {88e-12 * 0.7425}] 100e-12 88e-12 0.25]
} 1
test libvs-4 {1.24x and 0.76x, in the right order, pass} { versus delay 124e-12 [expr {88e-12 * 0.76}] 100e-12 88e-12 0.25 } ok
test libvs-5 {rise and fall swapped fail, though each lies within 25 %} {
    string match "delay: rise*in the other order*" [versus delay 88e-12 100e-12 100e-12 88e-12 0.25]
} 1
test libvs-6 {a factor of 2 either way fails} {
    list [string match "*2.000x*" [versus slew 200e-12 88e-12 100e-12 88e-12 0.25]] \
        [string match "*0.500x*" [versus slew 100e-12 44e-12 100e-12 88e-12 0.25]]
} {1 1}
test libvs-7 {references 43 % apart: a rise within the band but nearer the reference's fall fails} {
    string match "slew rise*not closer to the reference's rise*" [versus slew 80e-12 70e-12 100e-12 70e-12 0.25]
} 1
test libvs-8 {references 43 % apart: each nearer its own passes} { versus slew 90e-12 72e-12 100e-12 70e-12 0.25 } ok
test libvs-9 {a time in ns where s is due fails} {
    string match "*outside*" [versus delay 0.1 88e-12 100e-12 88e-12 0.25]
} 1
test libvs-10 {a garbled figure fails} { versus delay 1.0e-1O 88e-12 100e-12 88e-12 0.25 } {delay: '1.0e-1O' is no time above 0}

# The bench's run of sg13g2_and2_1 alone (uxel::compare::run with the pair list
# cut to that cell): once, its result kept for the tests below.
proc and2_run {} {
    global and2_result rundir
    if {[info exists and2_result]} { return $and2_result }
    set pairs $uxel::compare::pairs
    set uxel::compare::pairs {{sg13g2_and2_1}}
    try {
        set r [uxel::compare::run typical [file join $rundir liberty]]
    } finally {
        set uxel::compare::pairs $pairs
    }
    if {[dict get $r status] ne "ok"} { error "comparison run of sg13g2_and2_1: [join [dict get $r errors] {; }]" }
    set and2_result $r
    return $r
}
proc and2_versus {kind} {
    global libtext rundir
    set f [dict get [and2_run] cells sg13g2_and2_1 figures]
    set ref [lib_reference [lib_arc $libtext sg13g2_and2_1 X A] [dict get $f slew_in] $uxel::bench::cload]
    set rows [list "| figure (typical, input 20-80 % [ns [dict get $f slew_in]], load 10 fF) | bench | Liberty | bench / Liberty |" "|---|---|---|---|"]
    foreach k [list ${kind}_rise ${kind}_fall] {
        lappend rows "| $k | [ns [dict get $f $k]] | [ns [dict get $ref $k]] | [format %.3f [expr {[dict get $f $k] / [dict get $ref $k]}]] |"
    }
    uxel::bench::write_file [file join $rundir liberty versus_$kind.md] "[join $rows \n]\n"
    set v [versus $kind [dict get $f ${kind}_rise] [dict get $f ${kind}_fall] [dict get $ref ${kind}_rise] [dict get $ref ${kind}_fall] 0.25]
    return [list $v [join [lrange $rows 2 end] " "]]
}
test libreal-1 {sg13g2_and2_1 at typical: the bench's delays within 25 % of the Liberty's, in its order} -body {
    lassign [and2_versus delay] v detail
    bench_verdict libreal-1 $v $detail
} -result ok
test libreal-2 {sg13g2_and2_1 at typical: the bench's 20-80 % slews within 25 % of the Liberty's, in its order, each nearer its own edge} -body {
    lassign [and2_versus slew] v detail
    bench_verdict libreal-2 $v $detail
} -result ok

test libreal-3 {the same figures with rise and fall swapped, or doubled, fail} -body {
    set f [dict get [and2_run] cells sg13g2_and2_1 figures]
    set ref [lib_reference [lib_arc $libtext sg13g2_and2_1 X A] [dict get $f slew_in] $uxel::bench::cload]
    set out {}
    foreach k {delay slew} {
        set r [dict get $ref ${k}_rise]
        set l [dict get $ref ${k}_fall]
        lappend out [string match "*other order*" [versus $k [dict get $f ${k}_fall] [dict get $f ${k}_rise] $r $l 0.25]] \
            [string match "*outside*" [versus $k [expr {2 * [dict get $f ${k}_rise]}] [expr {2 * [dict get $f ${k}_fall]}] $r $l 0.25]]
    }
    set out
} -result {1 1 1 1}

# ---- VDDH energy per cycle against a hand calculation ------------------------------
# The bench's own measurement (uxel::compare::run with the pair list cut to
# uxel_lsup_x1, its netlist replaced) on an ideal VDDH switch
# (tests/cases/bench_ideal_vddh_switch.spice): OUT carries 20 fF of its own and the
# bench's 10 fF load; VDDH charges them from 0 V to VDDH once a cycle, and nothing
# else draws from VDDH (the two switches are never closed together). The energy
# drawn from VDDH per cycle is then C x VDDH^2 = 30 fF x (3.30 V)^2 = 326.7 fJ at
# typical, exactly in the ideal limit (1 TOhm open switches leak 1e-19 J a cycle).
# Band: 3 %, fixed before the first run; it is room for the time step only. Half
# of C x VDDH^2 (the energy stored), a wrong sign, fJ read as J, VDD in place of
# VDDH (0.36x) or a load left out (0.67x) all fail. The switch's current jumps to
# 1.65 mA within one step, the worst case for the INTEG sum: at the bench's 5 ps
# step it reads about 1 % low; a side run with a 0.2 ps maximum step (outside the
# suite) read 0.01 % low.
set ideal [file join $cases bench_ideal_vddh_switch.spice]
set ideal_cint 20e-15

# The energy figure E (J) against the hand value HAND (J), BAND a fraction.
proc energy_versus {e hand band} {
    if {![string is double -strict $e]} { return "VDDH energy '$e' is not a number" }
    if {$e <= 0} { return "VDDH energy [format %.4g $e] J is not above 0" }
    set q [expr {$e / $hand}]
    if {abs($q - 1) > $band} {
        return "VDDH energy [format %.4g $e] J is [format %.4f $q]x the hand value [format %.4g $hand] J, outside 1 +- $band"
    }
    return ok
}
proc ideal_run {{netlist {}}} {
    global ideal rundir
    if {$netlist eq ""} { set netlist $ideal }
    set pairs $uxel::compare::pairs
    set uxel::compare::pairs {{uxel_lsup_x1}}
    uxel::bench::set_netlist uxel_lsup_x1 $netlist
    try {
        return [uxel::compare::run typical [file join $rundir energy]]
    } finally {
        set uxel::compare::pairs $pairs
        set uxel::bench::netlist_override [dict create]
    }
}
proc ideal_hand {} {
    return [expr {($::ideal_cint + $uxel::bench::cload) * [dict get [uxel::bench::corner typical] vddh] ** 2}]
}

test evs-1 {the hand value at typical: 30 fF x (3.30 V)^2 = 326.7 fJ} { format %.2f [expr {[ideal_hand] * 1e15}] } 326.70
test evs-2 {the hand value itself passes} { energy_versus 326.7e-15 326.7e-15 0.03 } ok
test evs-3 {1.029x and 0.971x pass} { list [energy_versus [expr {326.7e-15 * 1.029}] 326.7e-15 0.03] [energy_versus [expr {326.7e-15 * 0.971}] 326.7e-15 0.03] } {ok ok}
test evs-4 {1 % past the band either way fails} {
    list [string match "*1.0403x*outside*" [energy_versus [expr {326.7e-15 * 1.0403}] 326.7e-15 0.03]] \
        [string match "*0.9603x*outside*" [energy_versus [expr {326.7e-15 * 0.9603}] 326.7e-15 0.03]]
} {1 1}
test evs-5 {half of C x VDDH^2, twice it, a wrong sign, fJ read as J: all fail} {
    list [energy_versus 163.35e-15 326.7e-15 0.03] [energy_versus 653.4e-15 326.7e-15 0.03] \
        [energy_versus -326.7e-15 326.7e-15 0.03] [string match "VDDH energy 326.7 J is 99999999999999*x the hand value 3.267e-13 J, outside 1 +- 0.03" [energy_versus 326.7 326.7e-15 0.03]]
} {{VDDH energy 1.634e-13 J is 0.5000x the hand value 3.267e-13 J, outside 1 +- 0.03} {VDDH energy 6.534e-13 J is 2.0000x the hand value 3.267e-13 J, outside 1 +- 0.03} {VDDH energy -3.267e-13 J is not above 0} 1}
test evs-6 {a garbled energy fails} { energy_versus 3.267e-1x 326.7e-15 0.03 } {VDDH energy '3.267e-1x' is not a number}

test ereal-1 {the ideal VDDH switch at typical: the bench's VDDH energy per cycle within 3 % of C x VDDH^2} -body {
    global ideal_result
    set r [ideal_run]
    set ideal_result $r
    if {[dict get $r status] ne "ok"} { error "comparison run of the ideal switch: [join [dict get $r errors] {; }]" }
    set e [dict get $r cells uxel_lsup_x1 figures energy]
    set hand [ideal_hand]
    set detail [format "bench %.2f fJ, hand %.2f fJ, ratio %.4f" [expr {$e * 1e15}] [expr {$hand * 1e15}] [expr {$e / $hand}]]
    uxel::bench::write_file [file join $::rundir energy versus.md] \
        "| figure (typical, ideal VDDH switch, 20 fF + 10 fF) | bench | hand | bench / hand |\n|---|---|---|---|\n| VDDH energy per cycle | [format %.2f [expr {$e * 1e15}]] fJ | [format %.2f [expr {$hand * 1e15}]] fJ | [format %.4f [expr {$e / $hand}]] |\n"
    bench_verdict ereal-1 [energy_versus $e $hand 0.03] $detail
} -result ok
# The run's own output, changed: the bench's parsing and figures must refuse it.
proc ideal_log {} { return [uxel::bench::read_file [file join $::rundir energy compare.log]] }
test ereal-2 {the run's output with the VDDH charge garbled fails} -body {
    set ngout [ideal_log]
    if {![regsub -line {^(q_u\s*=\s*)\S+} $ngout {\1-9.9e-1x} ngout]} { error "no q_u line in the run's output" }
    fails {uxel::bench::parse_measures $ngout [uxel::compare::measure_names uxel_lsup_x1]} "*measure q_u: '-9.9e-1x' is not a number*"
} -result ok
test ereal-3 {the run's output without the VDDH charge fails} -body {
    set ngout [ideal_log]
    if {![regsub -line {^q_u\s*=.*$} $ngout {} ngout]} { error "no q_u line in the run's output" }
    fails {uxel::bench::parse_measures $ngout [uxel::compare::measure_names uxel_lsup_x1]} "*measure missing: q_u*"
} -result ok
test ereal-4 {the run's output with the VDDH charge's sign turned fails} -body {
    set ngout [ideal_log]
    if {![regsub -line {^(q_u\s*=\s*)-(\S+)} $ngout {\1\2} ngout]} { error "no negative q_u in the run's output" }
    set m [uxel::bench::parse_measures $ngout [uxel::compare::measure_names uxel_lsup_x1]]
    fails {uxel::compare::figures typical uxel_lsup_x1 $m} "*VDDH energy per cycle*is not above 0*"
} -result ok
test ereal-5 {the ideal switch's netlist missing: an error row, no figure} -body {
    set r [ideal_run [file join $cases bench_no_such_file.spice]]
    list [dict get $r status] [dict get $r cells uxel_lsup_x1 status] \
        [string match "*bench_no_such_file.spice missing*" [dict get $r cells uxel_lsup_x1 message]]
} -result {error error 1}

cleanupTests
