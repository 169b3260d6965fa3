# ============================================================================
# figures.test: published figures of a run and their change
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]

set rundir [file join $root build tests runs figures]
file delete -force $rundir
file mkdir $rundir

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

foreach c [uxel::bench::corner_names] {
    if {[dict get [uxel::bench::corner $c] process] eq "tt"} { set typ $c }
}

# ---- A run's results ------------------------------------------------------------
# The built char results ('make libs') and stand-in bench results, under NAME.
# Every stand-in figure is its index in the list below, so that each can be told
# from the others.
proc bench_results {name {drop {}}} {
    set dir [file join $::rundir $name]
    file delete -force $dir
    set k 0
    foreach corner [uxel::bench::corner_names] {
        set cells [dict create]
        foreach cell {uxel_lsup_x1 uxel_isoand_x1} {
            set f [dict create]
            foreach key {delay_rise delay_fall slew_rise slew_fall} { dict set f $key [expr {[incr k] * 1e-10}] }
            if {$cell eq "uxel_lsup_x1"} { dict set f energy [expr {[incr k] * 1e-13}]; dict set f leak_energy 1e-20 }
            dict set cells $cell [dict create status ok figures $f]
        }
        dict set cells sg13g2_LevelUp [dict create status ok figures {delay_rise 9e-10}]
        uxel::bench::write_result [file join $dir $corner compare.result] [dict create status ok cells $cells]
        foreach cell [uxel::registry::names up-shifter down-shifter] {
            uxel::bench::write_result [file join $dir $corner toggle_$cell.result] [dict create status ok rate [expr {[incr k] * 1e8}]]
        }
        foreach cell [uxel::registry::names up-shifter] {
            uxel::bench::write_result [file join $dir $corner vdd_off_$cell.result] \
                [dict create status ok ivddh [list [expr {[incr k] * 1e-12}] 1e-8] rail_dist {0.002 1e-6}]
        }
    }
    foreach path $drop { file delete [file join $dir $path] }
    return $dir
}
set chardir [file join $root build char]

# The figure of CELL named FIGURE at CORNER in a collected list
proc figure_of {figures corner cell figure} {
    foreach f $figures {
        if {[lrange $f 0 2] eq [list $corner $cell $figure]} { return [lindex $f 3] }
    }
    error "no $figure of $cell at $corner"
}

test collect-1 {a Liberty delay is the char result's table at the middle point, in ns} -body {
    set figs [uxel::figures::collect [bench_results c1] $chardir]
    set r [uxel::bench::read_result [file join $chardir $typ uxel_lsdn_x1 uxel_lsdn_x1.char]]
    set arc [lindex [dict get $r arcs] 0]
    set want [lindex [dict get $arc tables fall_delay] [lsearch -exact [dict get $arc slews] 0.3294] [lsearch -exact [dict get $arc loads] 0.0648]]
    expr {[figure_of $figs $typ uxel_lsdn_x1 lib:IN:OUT:delay_fall_ns] == $want}
} -result 1
test collect-2 {a pin capacitance is the char result's, in fF; rise and fall are not swapped} -body {
    set figs [uxel::figures::collect [bench_results c2] $chardir]
    set r [uxel::bench::read_result [file join $chardir $typ uxel_isoand_x1 uxel_isoand_x1.char]]
    list [expr {abs([figure_of $figs $typ uxel_isoand_x1 lib:ISO:capacitance_rise_fF] - 1e3 * [dict get $r pins ISO rise_capacitance]) < 1e-9}] \
        [expr {abs([figure_of $figs $typ uxel_isoand_x1 lib:ISO:capacitance_fall_fF] - 1e3 * [dict get $r pins ISO fall_capacitance]) < 1e-9}]
} -result {1 1}
test collect-3 {bench figures in their units: delay in ns, energy in fJ, toggle rate in MHz, current in nA} -body {
    set figs [uxel::figures::collect [bench_results c3] $chardir]
    list [format %.3f [figure_of $figs $typ uxel_lsup_x1 bench:delay_rise_ns]] [format %.3f [figure_of $figs $typ uxel_lsup_x1 bench:energy_fJ]] \
        [format %.1f [figure_of $figs $typ uxel_isoand_x1 bench:slew_fall_ns]] \
        [format %.1f [figure_of $figs $typ uxel_lsdn_x1 bench:toggle_rate_MHz]] [format %.3f [figure_of $figs $typ uxel_lsup_x1 bench:vdd_off_ivddh_nA]]
} -result {0.100 500.000 0.9 1100.0 0.012}
test collect-4 {no kit cell is collected} -body {
    set figs [uxel::figures::collect [bench_results c4] $chardir]
    lsort -unique [lmap f $figs {string match sg13g2_* [lindex $f 1]}]
} -result 0
test collect-5 {a missing bench result fails, naming it} -body {
    fails {uxel::figures::collect [bench_results c5 [list $typ/toggle_uxel_lsdn_x1.result]] $chardir} "*toggle_uxel_lsdn_x1.result*"
} -result ok
test collect-6 {a bench result that did not pass fails} -body {
    set dir [bench_results c6]
    uxel::bench::write_result [file join $dir $typ vdd_off_uxel_lsup_x1.result] {status error message x}
    fails {uxel::figures::collect $dir $chardir} "*vdd_off_uxel_lsup_x1.result: the run did not pass*"
} -result ok
test collect-7 {a missing char result fails} -body {
    fails {uxel::figures::collect [bench_results c7] [file join $rundir nochar]} "*uxel_lsup_x1*"
} -result ok

# ---- The committed list -----------------------------------------------------------
proc list_file {name text} {
    set path [file join $::rundir $name.txt]
    uxel::bench::write_file $path $text
    return $path
}
set good "run  make bench, git 1234567\n$typ uxel_lsup_x1 lib:IN:OUT:delay_rise_ns 1.0\n$typ uxel_lsdn_x1 bench:toggle_rate_MHz 1400\n"
test list-1 {written and read back} -body {
    set figs [uxel::figures::collect [bench_results l1] $chardir]
    set r [uxel::figures::read_list [list_file l1 [uxel::figures::format_list $figs "make bench, git 1234567" "tclsh x"]]]
    list [dict get $r run] [expr {[llength [dict get $r figures]] == [llength $figs]}] \
        [expr {abs([lindex [dict get $r figures] 0 3] / [lindex $figs 0 3] - 1) < 1e-5}]
} -result {{make bench, git 1234567} 1 1}
test list-2 {a good list} -body {
    llength [dict get [uxel::figures::read_list [list_file l2 $good]] figures]
} -result 2
test list-3 {a line of three words fails} {
    fails {uxel::figures::read_list [list_file l3 "$good$typ uxel_lsup_x1 1.0\n"]} "*is not CORNER CELL FIGURE VALUE*"
} ok
test list-4 {an unknown corner fails} {
    fails {uxel::figures::read_list [list_file l4 "${good}nokit_tt uxel_lsup_x1 bench:toggle_rate_MHz 1\n"]} "*nokit_tt*"
} ok
test list-5 {a value that is no number fails} {
    fails {uxel::figures::read_list [list_file l5 "$good$typ uxel_lsup_x1 bench:toggle_rate_MHz 1.2.3\n"]} "*'1.2.3' is not a number*"
} ok
test list-6 {a figure given twice fails} {
    fails {uxel::figures::read_list [list_file l6 "$good$typ uxel_lsdn_x1 bench:toggle_rate_MHz 1401\n"]} "*given twice*"
} ok
test list-7 {a figure with no known unit fails} {
    fails {uxel::figures::read_list [list_file l7 "$good$typ uxel_lsdn_x1 bench:toggle_rate 1401\n"]} "*has no known unit*"
} ok
test list-8 {no run line, or two, fails} {
    list [fails {uxel::figures::read_list [list_file l8a "$typ uxel_lsdn_x1 bench:toggle_rate_MHz 1\n"]} "*no run line*"] \
        [fails {uxel::figures::read_list [list_file l8b "${good}run  again\n"]} "*second run line*"]
} {ok ok}
test list-9 {a missing file fails} {
    fails {uxel::figures::read_list [file join $rundir no_such.txt]} "*no_such.txt*"
} ok

# ---- Change ---------------------------------------------------------------------
test change-1 {up and down, in both orders, against the capacitance-only figure} {
    list [uxel::figures::change 1.0 1.1] [uxel::figures::change 1.1 1.0] [uxel::figures::change 2.0 1.0]
} {+10.0% -9.1% -50.0%}
test change-2 {equal is 0.0 %, a change under 0.05 % keeps its sign} {
    list [uxel::figures::change 1.0 1.0] [uxel::figures::change 1.0 1.0004] [uxel::figures::change 1.0 0.9996]
} {0.0% +0.0% -0.0%}
test change-3 {a negative figure changes by its magnitude} {
    uxel::figures::change -0.1 -0.11
} -10.0%
test changes-1 {rows by cell and figure with both corners; a figure only in this run is left out} -body {
    set corners [uxel::bench::corner_names]
    set before [list [list [lindex $corners 0] c1 bench:toggle_rate_MHz 100] [list [lindex $corners 1] c1 bench:toggle_rate_MHz 50]]
    set after [concat [list [list [lindex $corners 1] c1 bench:toggle_rate_MHz 55] [list [lindex $corners 0] c1 bench:toggle_rate_MHz 99]] \
        [list [list [lindex $corners 0] c2 bench:toggle_rate_MHz 1]]]
    set rows [uxel::figures::changes $before $after]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows 0 1] [lmap c [lindex $rows 0 2] {lrange $c 1 end}]
} -result {1 c1 {toggle rate, bench (MHz)} {{100 99 -1.0%} {50 55 +10.0%}}}
test changes-2 {a figure of the capacitance-only list missing now fails} {
    fails {uxel::figures::changes [list [list $typ c1 bench:toggle_rate_MHz 100]] {}} "*c1 bench:toggle_rate_MHz*not in this run*"
} ok
test label-1 {labels of the figure kinds} {
    lmap f {lib:IN:OUT:delay_rise_ns lib:ISO:capacitance_fall_fF lib:leakage:!A&ISO_pW bench:energy_fJ bench:vdd_off_rail_dist_frac} {
        uxel::figures::label $f
    }
} {{IN to OUT delay rise, Liberty (ns)} {ISO capacitance fall, Liberty (fF)} {leakage, !A&ISO (pW)} {VDDH energy per cycle, bench (fJ)} {supply-off OUT from the nearer rail, bench (of VDDH)}}
test label-2 {a bench figure with no name fails} {
    fails {uxel::figures::label bench:nokit_rate_MHz} "*no name for nokit_rate*"
} ok
test changes-3 {this run's figure is rounded as the list is: an unmoved figure shows no change} {
    lindex [uxel::figures::changes [list [list $typ c1 bench:toggle_rate_MHz 1158.43]] [list [list $typ c1 bench:toggle_rate_MHz 1158.4321]]] 0 2 0 3
} 0.0%

cleanupTests
