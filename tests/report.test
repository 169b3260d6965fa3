# ============================================================================
# report.test: characterisation datasheet from the char results
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root char report.tcl]

set rundir [file join $root build tests runs report]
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

proc case_text {name} {
    set lines [split [uxel::bench::read_file [file join $::cases $name]] \n]
    while {[string match "#*" [lindex $lines 0]]} { set lines [lrange $lines 1 end] }
    return [join $lines \n]
}

# A copy of the built results ('make libs') under NAME, every cell and corner
proc results {name} {
    set dir [file join $::rundir $name]
    file delete -force $dir
    foreach cell [uxel::registry::with_devices] {
        foreach corner [uxel::bench::corner_names] {
            set from [file join $::root build char $corner $cell $cell.char]
            file mkdir [file join $dir $corner $cell]
            set r [uxel::bench::read_result $from]
            # the build's own runs may come from a tree with changes
            dict set r run commit "git 1234567"
            uxel::bench::write_result [file join $dir $corner $cell $cell.char] $r
        }
    }
    return $dir
}

proc char_path {dir cell corner} { return [file join $dir $corner $cell $cell.char] }

# Exit status and output of char/report.tcl on DIR, writing OUT
proc run_report {dir out} {
    set rc [catch {exec tclsh [file join $::root char report.tcl] $dir $out 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $rc $text]
}

# The cells of the table row of the arc PIN to OUT at CORNER
proc arc_row {text pin out corner} {
    foreach line [split $text \n] {
        set cells [lmap c [split [string trim $line |] |] {string trim $c}]
        if {[lrange $cells 0 1] eq [list "$pin to $out" $corner]} { return $cells }
    }
    error "no row of $pin to $out at $corner"
}

# ---- Figures ----------------------------------------------------------------------

test fig-1 {the middle point of the grid} {
    uxel::charreport::middle
} {0.3294 0.0648}
test fig-2 {a delay in the table is the result's at the middle point} -body {
    set dir [results fig2]
    set r [uxel::bench::read_result [char_path $dir uxel_lsup_x1 $typ]]
    set arc [lindex [dict get $r arcs] 0]
    set si [lsearch -exact [dict get $arc slews] 0.3294]
    set li [lsearch -exact [dict get $arc loads] 0.0648]
    set want [lindex [dict get $arc tables rise_delay] $si $li]
    set row [arc_row [uxel::charreport::build $dir] IN OUT $typ]
    list [string is double -strict $want] [expr {[lindex $row 2] eq [format %.4f $want]}]
} -result {1 1}
test fig-3 {every figure of a row comes from its own table} -body {
    set dir [results fig3]
    set path [char_path $dir uxel_lsup_x1 $typ]
    set r [uxel::bench::read_result $path]
    set arc [lindex [dict get $r arcs] 0]
    set i 0
    foreach name {rise_delay fall_delay rise_slew fall_slew} {
        incr i
        set rows [dict get $arc tables $name]
        lset rows 3 3 [expr {1.1111 * $i}]
        dict set arc tables $name $rows
    }
    dict set r arcs [list $arc]
    uxel::bench::write_result $path $r
    lrange [arc_row [uxel::charreport::build $dir] IN OUT $typ] 2 5
} -result {1.1111 2.2222 3.3333 4.4444}
test fig-4 {with points added to the index, still the point at 0.3294 ns and 0.0648 pF} -body {
    set dir [results fig4]
    set path [char_path $dir uxel_lsup_x1 $typ]
    set r [uxel::bench::read_result $path]
    set arc [lindex [dict get $r arcs] 0]
    dict set arc slews [linsert [dict get $arc slews] 3 0.25]
    dict set arc loads [linsert [dict get $arc loads] 3 0.05]
    foreach name {rise_delay fall_delay rise_slew fall_slew rise_energy fall_energy} {
        set rows {}
        foreach row [dict get $arc tables $name] { lappend rows [linsert $row 3 9.0] }
        set rows [linsert $rows 3 [lrepeat 8 9.0]]
        lset rows 4 4 7.5
        dict set arc tables $name $rows
    }
    dict set r arcs [list $arc]
    uxel::bench::write_result $path $r
    lrange [arc_row [uxel::charreport::build $dir] IN OUT $typ] 2 5
} -result {7.5000 7.5000 7.5000 7.5000}
test fig-5 {an index without the middle point fails} {
    set dir [results fig5]
    set path [char_path $dir uxel_lsup_x1 $typ]
    set r [uxel::bench::read_result $path]
    set arc [lindex [dict get $r arcs] 0]
    dict set arc loads [lreplace [dict get $arc loads] 3 3 0.065]
    dict set r arcs [list $arc]
    uxel::bench::write_result $path $r
    fails {uxel::charreport::build $dir} "*loads: no point at 0.0648 in*"
} ok
test fig-6 {an uncommitted run says so, a committed one does not} -body {
    set dir [results fig6]
    set clean [uxel::charreport::build $dir]
    set path [char_path $dir uxel_lsdn_x1 $typ]
    set r [uxel::bench::read_result $path]
    dict set r run commit "git 0000000 (uncommitted changes)"
    uxel::bench::write_result $path $r
    set dirty [uxel::charreport::build $dir]
    list [string match "*uncommitted changes) was made*" $clean] [string match "*uncommitted changes) was made*" $dirty] \
        [string match "*| git 0000000 (uncommitted changes) |*" $dirty]
} -result {0 1 1}
test fig-7 {a wall time over the budget is not shown within it} -body {
    set dir [results fig7]
    set path [char_path $dir uxel_isoand_x1 $typ]
    set r [uxel::bench::read_result $path]
    dict set r wall_s 60.1
    uxel::bench::write_result $path $r
    set path [char_path $dir uxel_lsdn_x1 $typ]
    set r [uxel::bench::read_result $path]
    dict set r wall_s 60.0
    uxel::bench::write_result $path $r
    set text [uxel::charreport::build $dir]
    list [regexp -line "^\\| uxel_isoand_x1 \\| $typ \\| \[0-9\]+ \\| 60.1 \\| not shown \\|" $text] \
        [regexp -line "^\\| uxel_lsdn_x1 \\| $typ \\| \[0-9\]+ \\| 60.0 \\| yes \\|" $text]
} -result {1 1}

# ---- Failures -------------------------------------------------------------------

test file-1 {a missing result fails and leaves the old datasheet as it was} -body {
    set dir [results missing]
    file delete [char_path $dir uxel_isoand_x1 [lindex [uxel::bench::corner_names] end]]
    set out [file join $rundir missing.md]
    uxel::bench::write_file $out "old\n"
    set r [run_report $dir $out]
    list [lindex $r 0] [string match "*uxel_isoand_x1.char missing*" [lindex $r 1]] [uxel::bench::read_file $out] \
        [glob -nocomplain -directory $rundir missing.md.*]
} -result [list 1 1 "old\n" {}]
test file-2 {a missing result writes no datasheet} -body {
    set dir [results missing2]
    file delete [char_path $dir uxel_lsup_x1 $typ]
    set out [file join $rundir missing2.md]
    file delete -force $out
    list [lindex [run_report $dir $out] 0] [file exists $out]
} -result {1 0}
test file-3 {a result cut off fails} -body {
    set dir [results cut]
    uxel::bench::write_file [char_path $dir uxel_lsup_x1 $typ] [case_text char_cut.char]
    set out [file join $rundir cut.md]
    set r [run_report $dir $out]
    list [lindex $r 0] [string match "*does not parse*" [lindex $r 1]] [file exists $out]
} -result {1 1 0}
test file-4 {a garbled delay at the middle point fails} {
    set dir [results garbled]
    set path [char_path $dir uxel_lsup_x1 $typ]
    set r [uxel::bench::read_result $path]
    set arc [lindex [dict get $r arcs] 0]
    set rows [dict get $arc tables fall_slew]
    lset rows 3 3 0.49O
    dict set arc tables fall_slew $rows
    dict set r arcs [list $arc]
    uxel::bench::write_result $path $r
    fails {uxel::charreport::build $dir} "*fall_slew*'0.49O' is not a number*"
} ok
test file-5 {a result without a run record fails} {
    set dir [results norun]
    set path [char_path $dir uxel_lsdn_x1 $typ]
    set r [uxel::bench::read_result $path]
    dict unset r run
    uxel::bench::write_result $path $r
    fails {uxel::charreport::build $dir} "*the run record has no command*"
} ok
test file-6 {a result of another cell fails} {
    set dir [results other]
    file copy -force [char_path $dir uxel_lsdn_x1 $typ] [char_path $dir uxel_lsup_x1 $typ]
    fails {uxel::charreport::build $dir} "*uxel_lsup_x1.char: cell is not uxel_lsup_x1*"
} ok
test file-7 {the built results give a datasheet that names its generator first} -body {
    set out [file join $rundir built.md]
    set r [run_report [results built] $out]
    list [lindex $r 0] [string match "<!-- Generated by `make lib` (char/report.tcl*" [uxel::bench::read_file $out]]
} -result {0 1}

cleanupTests
