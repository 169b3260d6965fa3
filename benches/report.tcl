# ============================================================================
# report.tcl: performance datasheet from the bench results
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] compare.tcl]
source [file join [file dirname [file normalize [info script]]] toggle.tcl]
source [file join [file dirname [file normalize [info script]]] vdd_off.tcl]
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval uxel::report {
    variable before_file [file join $uxel::bench::root benches lsup_x1_before_supply_off.txt]
    variable before_cell uxel_lsup_x1
    variable before_figures {delay_rise delay_fall toggle_rate energy}
    variable kit_up sg13g2_LevelUp
}

# ---- Inputs ----------------------------------------------------------------

# A result file, or {status error message TEXT} when it is missing or garbled
proc uxel::report::load {path} {
    if {[catch {uxel::bench::read_result $path} r]} {
        return [dict create status error message $r]
    }
    return $r
}

# The committed figures of uxel_lsup_x1 before the supply-off change: {run TEXT
# figures {CORNER {FIGURE VALUE ...} ...}}. Every corner of the lock and every
# figure exactly once; anything else fails.
proc uxel::report::read_before {path} {
    variable before_figures
    set r [uxel::bench::read_records $path 3 "CORNER FIGURE VALUE"]
    set figs [dict create]
    foreach row [dict get $r rows] {
        lassign $row n w
        lassign $w corner fig value
        uxel::bench::corner $corner
        if {$fig ni $before_figures} { error "$path:$n: figure '$fig' (known: [join $before_figures {, }])" }
        if {[dict exists $figs $corner $fig]} { error "$path:$n: $corner $fig given twice" }
        uxel::bench::number $value "$path:$n"
        dict set figs $corner $fig $value
    }
    foreach corner [uxel::bench::corner_names] {
        foreach fig $before_figures {
            if {![dict exists $figs $corner $fig]} { error "$path: $corner $fig missing" }
        }
    }
    return [dict create run [dict get $r run] figures $figs]
}

# ---- Cells of a table ------------------------------------------------------

proc uxel::report::ratio {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $b == 0} { return "-" }
    return [format %.2f [expr {double($a) / $b}]]
}

proc uxel::report::change {before after} {
    if {![string is double -strict $after]} { return "-" }
    set pct [expr {round(1000.0 * ($after - $before) / $before) / 10.0}]
    if {$pct == 0} { return "0.0%" }
    return [format %+.1f%% $pct]
}

# A current in nA: four digits, without an exponent up to 10 mA
proc uxel::report::nanoamps {x} {
    if {abs($x) >= 1e4} { return [format %.0f $x] }
    return [format %.4g $x]
}

# One figure of CELL in a compare result, scaled, or "error"
proc uxel::report::fig {cmp cellname key scale fmt} {
    if {![dict exists $cmp cells $cellname status] || [dict get $cmp cells $cellname status] ne "ok"} {
        return error
    }
    set f [dict get $cmp cells $cellname figures]
    if {![dict exists $f $key]} { return error }
    return [format $fmt [expr {[dict get $f $key] * $scale}]]
}

proc uxel::report::toggle_fig {tg key} {
    if {[dict get $tg status] ne "ok" || ![dict exists $tg $key]} { return error }
    return [format %.1f [expr {[dict get $tg $key] / 1e6}]]
}

# A worst figure of a supply-off result ({value state ramp}), scaled; with
# fmt "run", the latch state and ramp that gave it
proc uxel::report::vdd_off_fig {vo key scale fmt} {
    if {[dict get $vo status] ne "ok" || ![dict exists $vo $key]} { return error }
    lassign [dict get $vo $key] value state ramp
    if {$fmt eq "run"} { return "$state, [uxel::vdd_off::ramp_label $ramp] ramp" }
    set x [expr {$value * $scale}]
    if {$fmt eq "nA"} { return [nanoamps $x] }
    return [format $fmt $x]
}

# The control's worst VDDH current over the runs of a supply-off result
proc uxel::report::control_fig {vo} {
    if {[dict get $vo status] ne "ok" || ![dict exists $vo runs]} { return error }
    set worst 0.0
    foreach r [dict get $vo runs] { set worst [expr {max($worst, [dict get [lindex $r 2] control_ivddh])}] }
    return [nanoamps [expr {$worst * 1e9}]]
}

# One figure of the run of STATE and RAMP in a supply-off result, or "error"
# when the result failed or holds no such run
proc uxel::report::state_fig {vo state ramp key} {
    if {[dict get $vo status] ne "ok" || ![dict exists $vo runs]} { return error }
    set found {}
    foreach r [dict get $vo runs] {
        lassign $r s p f
        if {$s eq $state && $p == $ramp} { lappend found $f }
    }
    if {[llength $found] != 1 || ![dict exists [lindex $found 0] $key]} { return error }
    set x [dict get [lindex $found 0] $key]
    switch -- $key {
        ivddh - control_ivddh { return [nanoamps [expr {$x * 1e9}]] }
        rail_dist             { return [format %.4f $x] }
        hand_ratio            { return [format %.3f $x] }
    }
    error "state_fig: figure '$key' is not known"
}

proc uxel::report::estimate_fig {cmp cellname} {
    if {![dict exists $cmp cells $cellname status] || [dict get $cmp cells $cellname status] ne "ok"} {
        return error
    }
    if {[catch {uxel::toggle::estimate [dict get $cmp cells $cellname figures]} f]} { return error }
    return [format %.1f [expr {$f / 1e6}]]
}

proc uxel::report::row {values} {
    return "| [join $values { | }] |"
}

# Header and rule of a table: figure, COLUMNS, runs
proc uxel::report::head {columns} {
    set names [concat figure $columns runs]
    return [list [row $names] [row [lrepeat [llength $names] ---]]]
}

# ---- Report ----------------------------------------------------------------

# Reads the results in BENCHDIR (CORNER/compare.result, toggle_CELL.result,
# vdd_off_CELL.result) and, for the change against the capacitance-only
# netlists, the char results in CHARDIR. Returns {text failures}.
proc uxel::report::build {benchdir chardir command} {
    variable before_file
    variable before_cell
    variable kit_up
    set corners [uxel::bench::corner_names]
    set ups [uxel::registry::names up-shifter]
    set downs [uxel::registry::names down-shifter]
    set failures {}
    set runs {}
    set ids [dict create]

    # a run's reference, numbered in order of first use
    set ref {{r} {
        upvar runs runs ids ids
        if {![dict exists $r run command]} { return "-" }
        set key [dict get $r run]
        if {![dict exists $ids $key]} {
            dict set ids $key "R[expr {[dict size $ids] + 1}]"
            lappend runs $key
        }
        return [dict get $ids $key]
    }}

    set cmp [dict create]
    set tg [dict create]
    set vo [dict create]
    set sources [dict create]
    foreach ck $corners {
        set r [load [file join $benchdir $ck compare.result]]
        dict set cmp $ck $r
        if {[dict get $r status] ne "ok"} {
            if {[dict exists $r errors]} {
                foreach e [dict get $r errors] { lappend failures "comparison at $ck: $e" }
            } else {
                lappend failures "comparison at $ck: [dict get $r message]"
            }
        }
        if {[dict exists $r netlists]} { dict for {n s} [dict get $r netlists] { dict set sources $n $s } }
        foreach cell [concat $ups $kit_up $downs] {
            set t [load [file join $benchdir $ck toggle_$cell.result]]
            if {[dict get $t status] eq "ok"} {
                dict set t next [expr {[dict get $t rate] + [dict get $t resolution]}]
            } else {
                lappend failures "toggle rate of $cell at $ck: [dict get $t message]"
            }
            if {[dict exists $t netlist]} { dict set sources $cell [dict get $t netlist] }
            dict set tg $ck $cell $t
        }
        foreach cell $ups {
            set v [load [file join $benchdir $ck vdd_off_$cell.result]]
            if {[dict get $v status] ne "ok"} { lappend failures "supply-off bench of $cell at $ck: [dict get $v message]" }
            dict set vo $ck $cell $v
        }
    }
    if {[catch {read_before $before_file} before]} {
        lappend failures "before figures: $before"
        set before ""
    }

    set L {}
    lappend L "<!-- Generated by `$command` (benches/report.tcl, from the results in build/bench/); `make performance` copies it to docs/performance.md. Do not edit. -->"
    lappend L "# uxel performance beside the kit's cells" ""
    lappend L "Every figure below is an ngspice run on the extracted netlist of the cell, at the two corners\
of the locked specification. Each row names its runs (section 8). The kit's cells are\
simulated from the kit's own netlists."

    # up-shifters
    set columns {}
    foreach ck $corners { lappend columns "$ck $before_cell" "$ck $kit_up" "uxel / kit" }
    lappend L "" "## 1. Up-shifter" "" "The table sets uxel_lsup_x1 beside the kit's sg13g2_LevelUp, both into 10 fF." "" {*}[head $columns]
    foreach {label key scale fmt} {
        "delay rise, IN 50 % to OUT 50 % (ns)"         delay_rise  1e9  %.3f
        "delay fall, IN 50 % to OUT 50 % (ns)"         delay_fall  1e9  %.3f
        "slew rise, OUT 20-80 % (ns)"                  slew_rise   1e9  %.3f
        "slew fall, OUT 20-80 % (ns)"                  slew_fall   1e9  %.3f
        "VDDH energy per cycle (fJ)"                   energy      1e15 %.1f
        "of it VDDH leakage over the 10 ns cycle (fJ)" leak_energy 1e15 %.2g
    } {
        set vals [list $label]
        set rs {}
        foreach ck $corners {
            set c [dict get $cmp $ck]
            set a [fig $c $before_cell $key $scale $fmt]
            set b [fig $c $kit_up $key $scale $fmt]
            lappend vals $a $b [if {$key eq "leak_energy"} { string cat - } else { ratio $a $b }]
            lappend rs [apply $ref $c]
        }
        lappend vals [join [lsort -unique $rs] ", "]
        lappend L [row $vals]
    }
    foreach {label key} {
        "toggle rate, last reached (MHz)"  rate
        "next probe up, not reached (MHz)" next
    } {
        set vals [list $label]
        set rs {}
        foreach ck $corners {
            set a [toggle_fig [dict get $tg $ck $before_cell] $key]
            set b [toggle_fig [dict get $tg $ck $kit_up] $key]
            lappend vals $a $b [if {$key eq "rate"} { ratio $a $b } else { string cat - }]
            lappend rs [apply $ref [dict get $tg $ck $before_cell]] [apply $ref [dict get $tg $ck $kit_up]]
        }
        lappend vals [join $rs ", "]
        lappend L [row $vals]
    }
    set vals [list "hand estimate of the toggle rate (MHz)"]
    set rs {}
    foreach ck $corners {
        set a [estimate_fig [dict get $cmp $ck] $before_cell]
        set b [estimate_fig [dict get $cmp $ck] $kit_up]
        lappend vals $a $b [ratio $a $b]
        lappend rs [apply $ref [dict get $cmp $ck]]
    }
    lappend vals [join $rs ", "]
    lappend L [row $vals]

    # down-shifters
    set columns $corners
    lappend L "" "## 2. Down-shifter" "" "The kit has no core down-shifter of its own, so the table holds uxel's alone,\
into 10 fF, with IN driven from 0 V to VDDH." "" {*}[head $columns]
    foreach cell $downs {
        foreach {label key} [list "$cell toggle rate, last reached (MHz)" rate "$cell next probe up, not reached (MHz)" next] {
            set vals [list $label]
            set rs {}
            foreach ck $corners {
                lappend vals [toggle_fig [dict get $tg $ck $cell] $key]
                lappend rs [apply $ref [dict get $tg $ck $cell]]
            }
            lappend vals [join $rs ", "]
            lappend L [row $vals]
        }
    }

    # isolation
    set columns {}
    foreach ck $corners { lappend columns "$ck uxel_isoand_x1" "$ck sg13g2_and2_1" "uxel / kit" }
    lappend L "" "## 3. Isolation AND" "" "The table sets uxel_isoand_x1 (A to Y, ISO low) beside the kit's sg13g2_and2_1\
(A to X, B high), both into 10 fF." "" {*}[head $columns]
    foreach {label key} {
        "delay rise, A 50 % to Y 50 % (ns)" delay_rise
        "delay fall, A 50 % to Y 50 % (ns)" delay_fall
        "slew rise, Y 20-80 % (ns)"         slew_rise
        "slew fall, Y 20-80 % (ns)"         slew_fall
    } {
        set vals [list $label]
        set rs {}
        foreach ck $corners {
            set a [fig [dict get $cmp $ck] uxel_isoand_x1 $key 1e9 %.3f]
            set b [fig [dict get $cmp $ck] sg13g2_and2_1 $key 1e9 %.3f]
            lappend vals $a $b [ratio $a $b]
            lappend rs [apply $ref [dict get $cmp $ck]]
        }
        lappend vals [join [lsort -unique $rs] ", "]
        lappend L [row $vals]
    }

    # supply off
    set columns $corners
    lappend L "" "## 4. Core supply off" "" "With VDD and IN at 0 V, VDDH ramps in 10 ns and, in a second run, in 1 us, then holds\
for 1 ms. Each latch state (node A high, node A low) is set on purpose in a run of its own, so\
a corner has four runs. Each figure below is the worst of the four, named by the state and ramp\
that gave it. The specification allows 1 nA and 0.1 of VDDH." \
        "" {*}[head $columns]
    foreach cell $ups {
        foreach {label key scale fmt} [list \
            "$cell VDDH current (nA)"                        ivddh     1e9 nA \
            "$cell VDDH current, latch state and ramp"       ivddh     1   run \
            "$cell OUT from the nearer rail (of VDDH)"       rail_dist 1   %.4f \
            "$cell OUT from the nearer rail, latch state and ramp" rail_dist 1 run] {
            set vals [list $label]
            set rs {}
            foreach ck $corners {
                lappend vals [vdd_off_fig [dict get $vo $ck $cell] $key $scale $fmt]
                lappend rs [apply $ref [dict get $vo $ck $cell]]
            }
            lappend vals [join $rs ", "]
            lappend L [row $vals]
        }
        set vals [list "$kit_up beside it, VDDH current (nA)"]
        set rs {}
        foreach ck $corners {
            lappend vals [control_fig [dict get $vo $ck $cell]]
            lappend rs [apply $ref [dict get $vo $ck $cell]]
        }
        lappend vals [join $rs ", "]
        lappend L [row $vals]
    }

    set names {cell "latch state" "VDDH ramp"}
    foreach ck $corners {
        lappend names "$ck VDDH current (nA)" "$ck OUT from the nearer rail (of VDDH)" "$ck hand value / run"
    }
    lappend names runs
    lappend L "" "The table gives every run, one row a latch state and ramp:" "" [row $names] \
        [row [lrepeat [llength $names] ---]]
    foreach cell $ups {
        foreach ramp $uxel::vdd_off::ramps {
            foreach state $uxel::vdd_off::states {
                set vals [list $cell $state [uxel::vdd_off::ramp_label $ramp]]
                set rs {}
                foreach ck $corners {
                    set v [dict get $vo $ck $cell]
                    foreach key {ivddh rail_dist hand_ratio} { lappend vals [state_fig $v $state $ramp $key] }
                    lappend rs [apply $ref $v]
                }
                lappend vals [join $rs ", "]
                lappend L [row $vals]
            }
        }
    }

    # cost of the supply-off change
    lappend L "" "## 5. Cost of the supply-off change" ""
    if {$before eq ""} {
        lappend L "The figures before the change could not be read (see section 9)."
    } else {
        lappend L "The table compares $before_cell with the figures it had before the supply-off\
change ([dict get $before run], kept in benches/lsup_x1_before_supply_off.txt) and those above." \
            "" [row {corner figure before after change runs}] [row {--- --- --- --- --- ---}]
        foreach ck $corners {
            set c [dict get $cmp $ck]
            set t [dict get $tg $ck $before_cell]
            foreach {label key} {
                "delay rise (ns)"            delay_rise
                "delay fall (ns)"            delay_fall
                "toggle rate (MHz)"          toggle_rate
                "VDDH energy per cycle (fJ)" energy
            } {
                set b [dict get $before figures $ck $key]
                switch -- $key {
                    toggle_rate { set a [toggle_fig $t rate]; set r [apply $ref $t] }
                    energy      { set a [fig $c $before_cell energy 1e15 %.1f]; set r [apply $ref $c] }
                    default     { set a [fig $c $before_cell $key 1e9 %.3f]; set r [apply $ref $c] }
                }
                lappend L [row [list $ck $label $b $a [change $b $a] $r]]
            }
        }
    }

    # change against the capacitance-only netlists
    lappend L "" "## 6. Change from the capacitance-only netlists" ""
    if {[catch {change_table $benchdir $chardir} table]} {
        lappend failures "change from the capacitance-only netlists: $table"
        lappend L "The change could not be given (see section 9)."
    } else {
        lappend L {*}$table
    }

    # conditions
    lappend L "" "## 7. Conditions" ""
    lappend L "The corners are those of signoff/uxel.limits.toml:" ""
    lappend L [row {corner models VDD VDDH temperature}] [row {--- --- --- --- ---}]
    foreach ck $corners {
        set c [uxel::bench::corner $ck]
        lappend L [row [list $ck [dict get $c lib] "[format %.2f [dict get $c vdd]] V" \
            "[format %.2f [dict get $c vddh]] V" "[format %g [dict get $c temp]] C"]]
    }
    lappend L "" \
        "Inputs are straight ramps from 0 V to the input's own rail, 20-80 % in 0.100 ns. Delays run from\
the input at half its rail to the output at half its own. The comparison runs every cell of\
sections 1 and 3 in one deck with a 10 ns period and measures cycle 2 of 4. The VDDH energy\
per cycle is the integral of the cell's own VDDH current over cycles 2 to 4, times VDDH,\
divided by 3; leakage stays in and is listed beside it." "" \
        "The toggle rate is the highest square-wave rate at which OUT swings from <= 10 % to >= 90 %\
of its own rail in every cycle 4 to $uxel::toggle::ncycles, with one rise and one fall through 50 %\
in each input cycle. A bisection of $uxel::toggle::nbisect_default probes runs after both ends of\
[format %.0f [expr {$uxel::toggle::lo_default / 1e6}]] to [format %.0f [expr {$uxel::toggle::hi_default / 1e6}]] MHz\
have been tried. A second simulation with a step ten times finer, read from its raw file, must\
find [format %.2f $uxel::toggle::check_under]x the rate reached and [format %.2f $uxel::toggle::check_over]x\
not reached. The hand estimate takes the half period as the slower edge's delay plus half its\
10-90 % transition." "" \
        "The supply-off bench caps the step at [format %g [expr {$uxel::vdd_off::tmax * 1e9}]] ns and\
integrates with gear. Its figures are the greatest VDDH current and OUT's greatest distance\
from the nearer rail over the last [format %g [expr {$uxel::vdd_off::window * 1e6}]] us. A current\
source of [format %g [expr {$uxel::vdd_off::force * 1e6}]] uA between the latch nodes sets the state\
and falls to 0 within [format %g [expr {($uxel::vdd_off::force_hold + $uxel::vdd_off::force_fall) * 1e6}]] us\
after the ramp. Node A must lie on the side of VDDH / 2 that the state names once the source is\
at 0 and at the end, or the bench fails. The kit's sg13g2_LevelUp in the same decks must draw\
below 1 nA. The hand value sums the currents of the devices that span the settled state's cut\
between high and low nodes, each from a DC run of the device alone at its end voltages, and\
must lie within [join $uxel::vdd_off::hand_band { to }] of the run."

    # netlists and runs
    lappend L "" "## 8. Runs" "" "The netlists simulated were these:" "" [row {cell netlist written}] [row {--- --- ---}]
    foreach n [lsort [dict keys $sources]] {
        lassign [dict get $sources $n] src mtime
        if {[dict get [uxel::bench::cell $n] kit]} {
            lappend L [row [list $n [uxel::bench::kit_name $src] "kit"]]
        } else {
            lappend L [row [list $n [string map [list "$uxel::bench::root/" ""] $src] $mtime]]
        }
    }
    lappend L "" "Each figure names its runs by the references below. Every run was started by `$command`." ""
    lappend L [row {run command commit date}] [row {--- --- --- ---}]
    foreach key $runs {
        lappend L [row [list [dict get $ids $key] "`[dict get $key command]`" [dict get $key commit] [dict get $key date]]]
    }

    lappend L "" "## 9. Failures" ""
    if {[llength $failures] == 0} {
        lappend L "None: every run above passed."
    } else {
        foreach f $failures { lappend L "- $f" }
    }
    return [list "[join $L \n]\n" $failures]
}

# ---- Change against the capacitance-only netlists -----------------------------

# rc where the cell's netlist holds a resistor, else c
proc uxel::report::netlist_kind {cellname} {
    set text [uxel::bench::read_file [uxel::bench::netlist $cellname]]
    return [expr {[regexp -line -nocase {^r\S*\s} $text] ? "rc" : "c"}]
}

# The text of section 6: every figure of benches/figures_c_only.txt against the
# same figure of this run, from the bench results in BENCHDIR and the char
# results in CHARDIR. A figure that the run lacks fails.
proc uxel::report::change_table {benchdir chardir} {
    set before [uxel::figures::read_list $uxel::figures::c_only_file]
    set rows [uxel::figures::changes [dict get $before figures] [uxel::figures::collect $benchdir $chardir]]
    set corners [uxel::bench::corner_names]
    set L [list "The table sets every figure of the uxel cells that this datasheet and the\
characterisation datasheet (docs/liberty.md) publish, as the capacitance-only netlists gave it\
([dict get $before run], kept in benches/figures_c_only.txt), beside the same figure from this\
run's netlists. The netlist column gives what this run's netlist of the cell holds: rc for wire\
resistance and capacitance, c for capacitance only. Liberty figures are those of the grid's\
middle point." ""]
    set names [list cell netlist figure]
    foreach ck $corners { lappend names "$ck c" "$ck now" change }
    lappend L [row $names] [row [lrepeat [llength $names] ---]]
    set kinds [dict create]
    set largest {}
    foreach r $rows {
        lassign $r cellname label values
        if {![dict exists $kinds $cellname]} { dict set kinds $cellname [netlist_kind $cellname] }
        set vals [list $cellname [dict get $kinds $cellname] $label]
        foreach ck $corners {
            set hit [lsearch -inline -index 0 $values $ck]
            if {$hit eq ""} {
                lappend vals - - -
            } else {
                lassign $hit - b a c
                lappend vals [format %.4g $b] [format %.4g $a] $c
                set pct [string trimright $c %]
                if {[string is double -strict $pct] && ($largest eq "" || abs($pct) > abs([lindex $largest 0]))} {
                    set largest [list $pct $c $cellname $label $ck]
                }
            }
        }
        lappend L [row $vals]
    }
    if {$largest ne ""} {
        lassign $largest - c cellname label ck
        lappend L "" "The largest change is $c, of $cellname's $label at $ck."
    }
    set only_c [lmap {k v} $kinds { expr {$v eq "c" ? $k : [continue]} }]
    if {[llength $only_c] > 0} {
        lappend L "" "[join $only_c {, }] has capacitance only in both runs, so its rows show how\
closely two runs of one netlist agree; signoff/pending gives the reason."
    }
    return $L
}

# ---- Command line ----------------------------------------------------------

proc uxel::report::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/report.tcl BENCHDIR CHARDIR OUTFILE"
        return 2
    }
    lassign $argv benchdir chardir outfile
    lassign [build $benchdir $chardir "make bench"] text failures
    uxel::bench::write_file $outfile $text
    puts $text
    if {[llength $failures] > 0} {
        puts "report: [llength $failures] failure(s); $outfile lists them"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [uxel::report::main $::argv]
}
