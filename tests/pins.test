# ============================================================================
# pins.test: on-track Via1 access of LEF signal pins
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require uxel
source [file join $root cells registry.tcl]

set cases      [file join $root tests cases]
set pin_tracks [file join $root block make_tracks.tcl]
set pin_lef    [file join $cases pins_cells.lef]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# Verdicts only: PIN ORIENT pass|fail, one per row
proc verdicts {lef cell {track_file ""}} {
    if {$track_file eq ""} { set track_file $::pin_tracks }
    set out {}
    foreach row [uxel::pin_check $lef $cell $track_file] {
        lappend out [lrange $row 0 2]
    }
    return $out
}

proc reason {lef cell pin orient} {
    foreach row [uxel::pin_check $lef $cell $::pin_tracks] {
        if {[lindex $row 0] eq $pin && [lindex $row 1] eq $orient} { return [lindex $row 3] }
    }
    return "no row for $pin $orient"
}

set all_pass_a {{A N pass} {A FN pass} {A FS pass} {A S pass}}
set all_fail_a {{A N fail} {A FN fail} {A FS fail} {A S fail}}

# ---- Track file --------------------------------------------------------------
test tracks-1 {the block's pitches: 0.48 across, 0.42 up, Metal1 to Metal5} {
    uxel::track_pitch $pin_tracks
} {Metal1 {0.48 0.42} Metal2 {0.48 0.42} Metal3 {0.48 0.42} Metal4 {0.48 0.42} Metal5 {0.48 0.42}}
test tracks-2 {the Metal2 pitch is read from the file} {
    list [verdicts $pin_lef on_track [file join $cases pins_tracks_wide.tcl]]
} {{{A N fail} {A FN pass} {A FS fail} {A S pass}}}
test tracks-3 {missing track file} {
    fails {uxel::pin_check $pin_lef on_track [file join $cases nofile.tcl]} "*track file*nofile.tcl: no such file*"
} ok
test tracks-4 {table not closed} {
    fails {uxel::track_pitch [file join $cases pins_tracks_unclosed.tcl]} "*table is not closed*"
} ok
test tracks-5 {no Metal1 row} {
    fails {uxel::track_pitch [file join $cases pins_tracks_no_metal1.tcl]} "*no Metal1 pitches*"
} ok
test tracks-6 {garbled pitch} {
    fails {uxel::track_pitch [file join $cases pins_tracks_bad_pitch.tcl]} "*pitch '0,42' of Metal1 is not a length*"
} ok
test tracks-7 {row of two values} {
    fails {uxel::track_pitch [file join $cases pins_tracks_short_row.tcl]} "*not rows of layer, x pitch, y pitch*"
} ok
test tracks-8 {two tables} {
    fails {uxel::track_pitch [file join $cases pins_tracks_two.tcl]} "*2 uxel_track_pitch tables, not 1*"
} ok
test tracks-9 {no table} {
    fails {uxel::track_pitch [file join $cases pins_tracks_none.tcl]} "*0 uxel_track_pitch tables, not 1*"
} ok
test tracks-10 {a table that runs a command is not run} {
    fails {uxel::track_pitch [file join $cases pins_tracks_command.tcl]} "*does not read: invalid command name \"exec\"*"
} ok

# ---- Cut on a crossing -------------------------------------------------------
test pin-1 {Metal1 exactly the cut on a crossing passes} { verdicts $pin_lef on_track } $all_pass_a
test pin-2 {Metal1 5 nm short in x fails} { verdicts $pin_lef short_x } $all_fail_a
test pin-3 {the reason names the shortfall} {
    reason $pin_lef short_x A N
} {no Via1 cut fits on a track crossing; the nearest fit, at (0.48, 1.68), lacks 5 nm of Metal1}
test pin-4 {Metal1 5 nm short in y fails} { verdicts $pin_lef short_y } $all_fail_a
test pin-5 {two rects abutting under the cut (x) pass} { verdicts $pin_lef abut_x } $all_pass_a
test pin-6 {two rects abutting under the cut (y) pass} { verdicts $pin_lef abut_y } $all_pass_a
test pin-7 {two rects 5 nm apart under the cut fail} {
    list [verdicts $pin_lef gap_x] [reason $pin_lef gap_x A N]
} [list $all_fail_a {no Via1 cut fits on a track crossing; the nearest fit, at (0.48, 1.68), lacks 5 nm of Metal1}]
test pin-8 {halves of the cut in two ports do not add up} {
    list [verdicts $pin_lef two_ports] [reason $pin_lef two_ports A N]
} [list $all_fail_a {no Via1 cut fits on a track crossing; the nearest fit, at (0.48, 1.68), lacks 95 nm of Metal1}]
test pin-9 {ORIGIN moves the shapes} { verdicts $pin_lef shifted } $all_pass_a
test pin-10 {OBS Metal1 is no pin} { verdicts $pin_lef obstructed } $all_pass_a

# ---- Orientations ------------------------------------------------------------
test orient-1 {width off the site: FN and S lose the crossing} {
    verdicts $pin_lef flip_x
} {{A N pass} {A FN fail} {A FS pass} {A S fail}}
test orient-2 {height off the Metal1 pitch: FS and S lose it} {
    verdicts $pin_lef flip_y
} {{A N pass} {A FN pass} {A FS fail} {A S fail}}

# ---- Nearest fit, both orders ------------------------------------------------
test least-1 {10 nm short left, 5 nm right, one port} {
    reason $pin_lef least_ab A N
} {no Via1 cut fits on a track crossing; the nearest fit, at (0.96, 1.68), lacks 5 nm of Metal1}
test least-2 {5 nm short left, 10 nm right, one port} {
    reason $pin_lef least_ba A N
} {no Via1 cut fits on a track crossing; the nearest fit, at (0.48, 1.68), lacks 5 nm of Metal1}
test least-3 {10 nm short port first} {
    reason $pin_lef least_ports_ab A N
} {no Via1 cut fits on a track crossing; the nearest fit, at (0.96, 1.68), lacks 5 nm of Metal1}
test least-4 {5 nm short port first} {
    reason $pin_lef least_ports_ba A N
} {no Via1 cut fits on a track crossing; the nearest fit, at (0.96, 1.68), lacks 5 nm of Metal1}

# ---- Which pins --------------------------------------------------------------
test use-1 {POWER and GROUND pins are not judged} { verdicts $pin_lef supplies } $all_pass_a
test use-2 {a pin without USE is a signal pin} { verdicts $pin_lef no_use } $all_fail_a
test use-3 {a CLOCK pin is a signal pin} {
    verdicts $pin_lef clock
} {{CLK N fail} {CLK FN fail} {CLK FS fail} {CLK S fail}}
test use-4 {a signal pin without Metal1 stops the check} {
    fails {uxel::pin_check $pin_lef metal2_only $pin_tracks} "*signal pin A of metal2_only has no Metal1*"
} ok

# ---- Missing or garbled LEF --------------------------------------------------
test lef-1 {missing file} {
    fails {uxel::pin_check [file join $cases nofile.lef] on_track $pin_tracks} "*nofile.lef: no such file*"
} ok
test lef-2 {cell not in the file} {
    fails {uxel::pin_check $pin_lef nocell $pin_tracks} "*has no MACRO nocell*"
} ok
test lef-3 {no SIZE} {
    fails {uxel::pin_check [file join $cases pins_no_size.lef] no_size $pin_tracks} "*MACRO no_size has no SIZE*"
} ok
test lef-4 {RECT with a garbled number} {
    fails {uxel::pin_check [file join $cases pins_bad_number.lef] bad_number $pin_tracks} "*pins_bad_number.lef:13: RECT of PIN A: '1.5,85' is not a number*"
} ok
test lef-5 {RECT with three numbers} {
    fails {uxel::pin_check [file join $cases pins_three_numbers.lef] three_numbers $pin_tracks} "*RECT of PIN A has 3 numbers, not 4*"
} ok
test lef-6 {RECT off the 5 nm grid} {
    fails {uxel::pin_check [file join $cases pins_off_grid.lef] off_grid $pin_tracks} "*0.3852 um is off the 5 nm grid*"
} ok
test lef-7 {PIN not closed} {
    fails {uxel::pin_check [file join $cases pins_unclosed_pin.lef] unclosed_pin $pin_tracks} "*PIN A is not closed before PIN*"
} ok
test lef-8 {file ends inside a cell} {
    fails {uxel::pin_check [file join $cases pins_truncated.lef] truncated $pin_tracks} "*file ends inside MACRO truncated*"
} ok
test lef-9 {no cell at all} {
    fails {uxel::pin_check [file join $cases pins_no_macro.lef] any $pin_tracks} "*: no MACRO*"
} ok

# ---- Kit cell ----------------------------------------------------------------
# The kit's LEF view, read where the platform keeps it.
test kit-1 {sg13g2_inv_1: A and Y each hold an on-track cut in every orientation} {
    set lef [file join $env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_stdcell.lef]
    verdicts $lef sg13g2_inv_1
} {{Y N pass} {Y FN pass} {Y FS pass} {Y S pass} {A N pass} {A FN pass} {A FS pass} {A S pass}}

# ---- Registry cells ----------------------------------------------------------
# Every cell's committed LEF: the signal pins are the registry's inputs and outputs,
# and each passes in every orientation. Each failing row is returned.
test registry-1 {every signal pin of every cell has an on-track Via1 cut} {
    set misses {}
    foreach cell [uxel::registry::names] {
        set lef  [file join $root lef $cell.lef]
        set rows [uxel::pin_check $lef $cell $pin_tracks]
        set want [lsort [concat [uxel::registry::get $cell inputs] [uxel::registry::get $cell outputs]]]
        set have [lsort -unique [lmap row $rows { lindex $row 0 }]]
        if {$have ne $want} { lappend misses "$cell: signal pins '$have', registry '$want'" }
        foreach row $rows {
            lassign $row pin orient verdict text
            if {$verdict ne "pass"} { lappend misses "$cell $pin $orient: $text" }
        }
    }
    join $misses \n
} {}

cleanupTests
