# ============================================================================
# powercheck.test: second simulation of an internal-power point
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char powercheck.tcl]

set rundir [file join $root build tests runs powercheck]
file delete -force $rundir
file mkdir $rundir

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# The typical corner, found by its process
foreach c [uxel::bench::corner_names] {
    if {[dict get [uxel::bench::corner $c] process] eq "tt"} { set typ $c }
}

# A case file without its leading comment lines: raw files and char results
# have no comment syntax of their own.
proc case_text {name} {
    set lines [split [uxel::bench::read_file [file join $::cases $name]] \n]
    while {[string match "#*" [lindex $lines 0]]} { set lines [lrange $lines 1 end] }
    return [join $lines \n]
}

proc edit {text from to} {
    set i [string first $from $text]
    if {$i < 0} { error "edit: no '$from'" }
    return [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
}

# ---- The hand-made wave ----------------------------------------------------------
# tests/cases/powercheck_point.txt at slew 0.6 ns, load 0.1 pF, half period 4 ns.
# Its supplies deliver, above leakage, 0.25 pC from VDD and 1.00 pC from VDDH while
# OUT rises, and 0.50 pC from VDD and 0.25 pC from VDDH while it falls. The rise
# then holds C VDDH^2 of the load besides.
set raw [case_text powercheck_point.txt]
set vdd  [uxel::bench::rail_volts $typ VDD]
set vddh [uxel::bench::rail_volts $typ VDDH]
set want_rise [expr {0.25 * $vdd + 1.00 * $vddh - 0.1 * $vddh * $vddh}]
set want_fall [expr {0.50 * $vdd + 0.25 * $vddh}]

# A char result of uxel_lsup_x1 on a 2 x 2 index whose rise and fall energies
# differ most at slew 0.6 ns, load 0.1 pF, where they are RISE and FALL (pJ).
# Leakage as the wave draws it.
proc result {rise fall} {
    global typ vdd vddh
    set t [dict create rise_energy [list {1.0 1.0} [list 1.0 $rise]] fall_energy [list {1.0 1.0} [list 1.0 $fall]]]
    set arc [dict create pin IN out OUT sense positive_unate slews {0.3 0.6} loads {0.05 0.1} tables $t]
    return [dict create arcs [list $arc] leakage [dict create !IN [expr {$vdd * 1e-6 + $vddh * 1e-7}] \
        IN [expr {$vdd * 1e-6 + $vddh * 3e-7}]] cell uxel_lsup_x1 corner $typ status ok]
}

# The judgement of the wave against a result with RISE and FALL: 1 for a pass
proc verdict {rise fall {text ""}} {
    if {$text eq ""} { set text $::raw }
    set r [result $rise $fall]
    set point [uxel::powercheck::pick $r]
    set run [uxel::powercheck::run_of uxel_lsup_x1 $point 4e-9]
    set m [uxel::powercheck::energies uxel_lsup_x1 $::typ $r $run $text]
    return [dict get [uxel::powercheck::judge $point $m] pass]
}

set tol $uxel::powercheck::tolerance

test wave-1 {the energies of the hand-made wave are the charges times the supplies} -body {
    set r [result $want_rise $want_fall]
    set run [uxel::powercheck::run_of uxel_lsup_x1 [uxel::powercheck::pick $r] 4e-9]
    set m [uxel::powercheck::energies uxel_lsup_x1 $typ $r $run $raw]
    list [dict get $m settled] [expr {abs([dict get $m rise] - $want_rise) < 1e-9}] \
        [expr {abs([dict get $m fall] - $want_fall) < 1e-9}]
} -result {1 1 1}
test wave-2 {the result of the wave passes} {
    verdict $want_rise $want_fall
} 1
test wave-3 {a result doubled fails} {
    verdict [expr {2 * $want_rise}] [expr {2 * $want_fall}]
} 0
test wave-4 {rise and fall swapped fails} {
    verdict $want_fall $want_rise
} 0
test wave-5 {the fall just past the tolerance fails and just inside passes, from below} {
    list [verdict $want_rise [expr {$want_fall / (1 + 1.001 * $tol)}]] \
        [verdict $want_rise [expr {$want_fall / (1 + 0.999 * $tol)}]]
} {0 1}
test wave-6 {the rise just past the tolerance fails and just inside passes, from above} {
    list [verdict [expr {$want_rise / (1 - 1.001 * $tol)}] $want_fall] \
        [verdict [expr {$want_rise / (1 - 0.999 * $tol)}] $want_fall]
} {0 1}
test wave-7 {a miss names the edge, both energies and the deviation} -body {
    set r [result $want_rise [expr {2 * $want_fall}]]
    set point [uxel::powercheck::pick $r]
    set run [uxel::powercheck::run_of uxel_lsup_x1 $point 4e-9]
    set j [uxel::powercheck::judge $point [uxel::powercheck::energies uxel_lsup_x1 $typ $r $run $raw]]
    dict get $j misses
} -match glob -result {{fall: the second simulation gives 1.425 pJ, the result 2.85 pJ (-50.000 %, tolerance *}}
test wave-8 {leakage states the other way round move each energy by 3 ns of their difference} -body {
    set r [result $want_rise $want_fall]
    dict set r leakage [dict create IN [dict get $r leakage !IN] !IN [dict get $r leakage IN]]
    set point [uxel::powercheck::pick $r]
    set run [uxel::powercheck::run_of uxel_lsup_x1 $point 4e-9]
    set m [uxel::powercheck::energies uxel_lsup_x1 $typ $r $run $raw]
    set shift [expr {3e-9 * 2e-7 * $vddh * 1e12}]
    list [expr {abs([dict get $m rise] - $want_rise - $shift) < 1e-9}] \
        [expr {abs([dict get $m fall] - $want_fall + $shift) < 1e-9}]
} -result {1 1}
test wave-9 {a result without a leakage state fails} {
    set r [result $want_rise $want_fall]
    dict unset r leakage IN
    set run [uxel::powercheck::run_of uxel_lsup_x1 [uxel::powercheck::pick $r] 4e-9]
    fails {uxel::powercheck::energies uxel_lsup_x1 $typ $r $run $raw} "*no leakage for state 'IN'*"
} ok

# ---- A wave that is not whole ------------------------------------------------------

test raw-1 {a raw file cut inside a point fails} {
    fails {verdict $want_rise $want_fall [string range $raw 0 [expr {[string first "\n 16\t" $raw] + 20}]]} "*cut or garbled*"
} ok
test raw-2 {a raw file cut after a whole point fails on its count} {
    fails {verdict $want_rise $want_fall [string range $raw 0 [string first "\n 17\t" $raw]]} "*point 17*cut or garbled*"
} ok
test raw-3 {a garbled current fails} {
    fails {verdict $want_rise $want_fall [edit $raw "\t-2.0003e-3" "\t-2.0O03e-3"]} "*i(vvddh): '-2.0O03e-3' is not a number*"
} ok
test raw-4 {a raw file without a supply's current fails} {
    fails {verdict $want_rise $want_fall [edit $raw "\t4\ti(vvddh)" "\t4\ti(vvss)"]} "*want '4 i(vvddh)'*"
} ok
test raw-5 {a wave that ends 0.1 ns before the second half period fails} {
    fails {verdict $want_rise $want_fall [edit $raw " 17\t8.2e-09" " 17\t8.1e-09"]} "*not over * s to 8.200000e-09 s*"
} ok
test raw-6 {OUT short of its rail at the end of the rise is not settled} -body {
    set text [string map [list "\t3.3\n" "\t3.0\n"] $raw]
    set r [result $want_rise $want_fall]
    set run [uxel::powercheck::run_of uxel_lsup_x1 [uxel::powercheck::pick $r] 4e-9]
    dict get [uxel::powercheck::energies uxel_lsup_x1 $typ $r $run $text] settled
} -result 0
test raw-7 {OUT that never switches is not settled} -body {
    set text [string map [list "\t3.3\n" "\t0\n" "\t1.65\n" "\t0\n" "\t0.66\n" "\t0\n" "\t2.64\n" "\t0\n"] $raw]
    set r [result $want_rise $want_fall]
    set run [uxel::powercheck::run_of uxel_lsup_x1 [uxel::powercheck::pick $r] 4e-9]
    dict get [uxel::powercheck::energies uxel_lsup_x1 $typ $r $run $text] settled
} -result 0

# ---- Point -----------------------------------------------------------------------

# A result on a 2 x 2 index with the given tables, rows by slew
proc tables {rise fall} {
    set t [dict create rise_energy $rise fall_energy $fall]
    return [dict create arcs [list [dict create pin IN out OUT sense positive_unate \
        slews {0.3 0.6} loads {0.05 0.1} tables $t]]]
}
proc at {r} {
    set p [uxel::powercheck::pick $r]
    return [list [dict get $p slew] [dict get $p load]]
}

test pick-1 {the widest difference first in the table, rise above fall} {
    at [tables {{2.0 1.0} {1.0 1.0}} {{1.0 1.0} {1.1 1.0}}]
} {0.3 0.05}
test pick-2 {the widest difference last in the table, fall above rise} {
    at [tables {{1.1 1.0} {1.0 1.0}} {{1.0 1.0} {1.0 2.0}}]
} {0.6 0.1}
test pick-3 {on a tie the first point} {
    at [tables {{1.0 2.0} {2.0 1.0}} {{1.0 1.0} {1.0 2.0}}]
} {0.3 0.1}
test pick-4 {the difference is relative to the larger energy} {
    at [tables {{0.2 10.0} {1.0 1.0}} {{0.1 9.0} {1.0 1.0}}]
} {0.3 0.05}
test pick-5 {a difference just over twice the tolerance is taken, just under fails} {
    set over  [expr {1 - 2.001 * $tol}]
    set under [expr {1 - 1.999 * $tol}]
    list [at [tables [list {1.0 1.0} {1.0 1.0}] [list [list 1.0 $over] {1.0 1.0}]]] \
        [fails {at [tables [list {1.0 1.0} {1.0 1.0}] [list [list 1.0 $under] {1.0 1.0}]]} "*not more than twice the tolerance*"]
} {{0.3 0.1} ok}
test pick-6 {energies all 0 fail} {
    fails {at [tables {{0 0} {0 0}} {{0 0} {0 0}}]} "*no point with an energy other than 0*"
} ok

# ---- Result files --------------------------------------------------------------

proc write_case {name text} {
    set dir [file join $::rundir $name]
    file delete -force $dir
    file mkdir $dir
    uxel::bench::write_file [file join $dir uxel_lsup_x1.char] $text
    return $dir
}

# Exit status, last line and output of char/powercheck.tcl on DIR
proc run_check {dir} {
    set rc [catch {exec tclsh [file join $::root char powercheck.tcl] uxel_lsup_x1 $::typ -dir $dir 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc [lindex [split [string trim $out] \n] end] $out]
}

test file-1 {a missing char result fails} -body {
    set dir [file join $rundir none]
    file delete -force $dir
    file mkdir $dir
    lrange [run_check $dir] 0 1
} -result [list 1 "powercheck uxel_lsup_x1 $typ: FAIL"]
test file-2 {a char result cut off fails} -body {
    set r [run_check [write_case cut [case_text char_cut.char]]]
    list [lindex $r 0] [string match "*does not parse*" [lindex $r 2]]
} -result {1 1}
# The result of the wave with table NAME of its arc replaced by ROWS
proc with_table {name rows} {
    set r [result $::want_rise $::want_fall]
    set arc [lindex [dict get $r arcs] 0]
    dict set arc tables $name $rows
    dict set r arcs [list $arc]
    return $r
}

test file-3 {a garbled energy fails} {
    set dir [write_case garbled [with_table fall_energy {{1.0 l.0} {1.0 1.0}}]]
    fails {uxel::powercheck::read_char [file join $dir uxel_lsup_x1.char] uxel_lsup_x1 $typ} \
        "*fall_energy: 'l.0' is not a number*"
} ok
test file-4 {a row short of the load index fails} {
    set dir [write_case short [with_table rise_energy {{1.0} {1.0 1.0}}]]
    fails {uxel::powercheck::read_char [file join $dir uxel_lsup_x1.char] uxel_lsup_x1 $typ} \
        "*rise_energy: a row of 1 values, not one a load*"
} ok
test file-5 {a result of another corner fails} {
    set r [result $want_rise $want_fall]
    dict set r corner nocorner
    fails {uxel::powercheck::read_char [file join [write_case other $r] uxel_lsup_x1.char] uxel_lsup_x1 $typ} \
        "*corner is not $typ*"
} ok

# ---- The recorded run --------------------------------------------------------------
# The wave's result with the side state and half period of each edge at every point
proc with_origin {rise_side rise_half fall_side fall_half} {
    set r [result $::want_rise $::want_fall]
    set arc [lindex [dict get $r arcs] 0]
    foreach {k v} [list rise_side $rise_side rise_half $rise_half fall_side $fall_side fall_half $fall_half] {
        dict set arc origin $k [list [list $v $v] [list $v $v]]
    }
    dict set r arcs [list $arc]
    return $r
}

test origin-1 {the side state and half period of the point come back as recorded} {
    set r [with_origin 0 4e-9 0 4e-9]
    uxel::powercheck::recorded_run $r [uxel::powercheck::pick $r]
} {0 4e-9}
test origin-2 {rise and fall from runs of different half periods fail} {
    set r [with_origin 0 4e-9 0 8e-9]
    fails {uxel::powercheck::recorded_run $r [uxel::powercheck::pick $r]} "*come from different runs*"
} ok
test origin-3 {rise and fall from different side states fail} {
    set r [with_origin 0 4e-9 1 4e-9]
    fails {uxel::powercheck::recorded_run $r [uxel::powercheck::pick $r]} "*come from different runs*"
} ok
test origin-4 {a result without its runs fails} {
    set r [result $want_rise $want_fall]
    fails {uxel::powercheck::recorded_run $r [uxel::powercheck::pick $r]} "*records no rise_side of its runs*"
} ok
test origin-5 {a garbled half period fails} {
    set r [with_origin 0 4e-9 0 4e-9]
    set arc [lindex [dict get $r arcs] 0]
    dict set arc origin rise_half {{4e-9 4e-9} {4e-9 4x-9}}
    dict set r arcs [list $arc]
    fails {uxel::powercheck::recorded_run $r [uxel::powercheck::pick $r]} "*rise_half*'4x-9' is not a number*"
} ok
test origin-6 {a side state the arc does not have fails} {
    fails {uxel::powercheck::run_of uxel_lsup_x1 [uxel::powercheck::pick [result $want_rise $want_fall]] 4e-9 1} \
        "*no side state '1'*"
} ok

# ---- The built point -------------------------------------------------------------
# The characterisation's own result of uxel_lsup_x1 at the typical corner, as
# 'make libs' writes it, against a fresh deck; then the same result doubled.
set built [file join $root build char $typ uxel_lsup_x1 uxel_lsup_x1.char]

test built-1 {the built result passes the second simulation} -body {
    set dir [write_case built [uxel::bench::read_file $built]]
    set r [run_check $dir]
    puts [lindex $r 2]
    lrange $r 0 1
} -result [list 0 "powercheck uxel_lsup_x1 $typ: PASS (tolerance [format %.2f [expr {100 * $tol}]] %)"]
test built-2 {the built result with every energy doubled fails} -body {
    set r [uxel::bench::read_result $built]
    set arcs {}
    foreach arc [dict get $r arcs] {
        foreach name {rise_energy fall_energy} {
            dict set arc tables $name [lmap row [dict get $arc tables $name] {lmap x $row {expr {2 * $x}}}]
        }
        lappend arcs $arc
    }
    dict set r arcs $arcs
    set out [run_check [write_case doubled $r]]
    list [lindex $out 0] [lindex $out 1] [regexp -all {MISS (rise|fall)} [lindex $out 2]]
} -result [list 1 "powercheck uxel_lsup_x1 $typ: FAIL" 2]

cleanupTests
