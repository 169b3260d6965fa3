# ============================================================================
# kitdeck.test: verdicts of the kit LVS and antenna scripts
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

set deck_python $env(PYTHON_EXE)
set deck_tmp    [file join $root build tests kitdeck]
set deck_gds    [file join $root build gds uxel_isoand_x1.gds]
set deck_cdl    [file join $root cdl uxel_isoand_x1.cdl]
file delete -force $deck_tmp
file mkdir $deck_tmp

# Exit status and output of a Python script
proc run_python {args} {
    if {[catch {exec $::deck_python {*}$args 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        # exec appends its own line to the output of a failing child
        regsub {\n?child process exited abnormally$} $out {} out
        return [list [lindex $code 2] $out]
    }
    return [list 0 $out]
}

proc kitlvs  {args} { run_python [file join $::root verify kitlvs.py] {*}$args }
proc antenna {args} { run_python [file join $::root verify antenna.py] {*}$args }

# A preparing step that must succeed
proc prepare {args} {
    lassign [run_python {*}$args] code out
    if {$code != 0} { error "[lindex $args 0] exited $code: $out" }
}

# A folder of its own under build/tests/kitdeck, holding FILE as NAME
proc folder {name {file ""} {as ""}} {
    set dir [file join $::deck_tmp $name]
    file mkdir $dir
    if {$file ne ""} { file copy -force $file [file join $dir $as] }
    return $dir
}

# The built layout (make cells), needed by the runs below
proc built {path} {
    if {![file isfile $path]} { error "$path is missing: run make cells" }
    return $path
}

# A copy of the built GDS without the texts of the device subcells: the port labels
# of the top cell only, as the library GDS is to carry them.
proc port_labels_only {source target} {
    prepare -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell().cell_index()
for cell in layout.each_cell():
    if cell.cell_index() != top:
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
layout.write(sys.argv[2])
} $source $target
}

# ---- Kit LVS -----------------------------------------------------------------
test kitlvs-1 {port labels only: the cell matches its CDL} -body {
    set dir [folder ports]
    set gds [file join $dir uxel_isoand_x1.gds]
    port_labels_only [built $deck_gds] $gds
    kitlvs run uxel_isoand_x1 $gds $deck_cdl [file join $dir run]
} -match glob -result {0 {kitlvs uxel_isoand_x1: PASS (6 devices, * nets matched)}}

test kitlvs-2 {a device subcell's own label on a port's Metal1 fails} -body {
    set dir [folder subcell_label]
    set gds [file join $dir uxel_isoand_x1.gds]
    port_labels_only [built $deck_gds] [file join $dir ports.gds]
    prepare [file join $root tests faults kitlvs_subcell_label.py] [file join $dir ports.gds] $gds
    kitlvs run uxel_isoand_x1 $gds $deck_cdl [file join $dir run]
} -match glob -result {1 {kitlvs uxel_isoand_x1: FAIL (* compare error*, first: Port mismatch *)}}

test kitlvs-3 {a netlist with one device 0.1 um wider fails} -body {
    set dir [folder width]
    set gds [file join $dir uxel_isoand_x1.gds]
    set cdl [file join $dir uxel_isoand_x1.cdl]
    port_labels_only [built $deck_gds] $gds
    exec patch -s -o $cdl $deck_cdl [file join $root tests faults kitlvs_width.patch]
    kitlvs run uxel_isoand_x1 $gds $cdl [file join $dir run]
} -match glob -result {1 {kitlvs uxel_isoand_x1: FAIL (mismatch: uxel_isoand_x1 NoMatch*)}}

test kitlvs-4 {the kit's log without its match line fails} -body {
    set dir [folder log]
    foreach file [glob [file join $deck_tmp ports run uxel_isoand_x1.*]] { file copy $file $dir }
    set log [file join $dir uxel_isoand_x1.log]
    set f [open $log r]
    set text [read $f]
    close $f
    set f [open $log w]
    puts -nonewline $f [string map {"Congratulations! Netlists match." ""} $text]
    close $f
    kitlvs judge uxel_isoand_x1 $dir
} -match glob -result {1 {kitlvs uxel_isoand_x1: FAIL (the kit's log * gives no match)}}

test kitlvs-5 {missing result} -body {
    kitlvs judge uxel_isoand_x1 [folder empty]
} -match glob -result {1 {kitlvs uxel_isoand_x1: FAIL (no result: *uxel_isoand_x1.lvsdb is missing or empty)}}

test kitlvs-6 {garbled result} -body {
    kitlvs judge uxel_isoand_x1 [folder garbled [file join $cases kitlvs_garbled.lvsdb] uxel_isoand_x1.lvsdb]
} -match glob -result {1 {kitlvs uxel_isoand_x1: FAIL (*uxel_isoand_x1.lvsdb does not read: Unexpected end of file*)}}

test kitlvs-7 {a text file in place of the result} -body {
    kitlvs judge uxel_isoand_x1 [folder text [file join $cases kitlvs_not_lvsdb.lvsdb] uxel_isoand_x1.lvsdb]
} -match glob -result {1 {kitlvs uxel_isoand_x1: FAIL (*is no KLayout LVS database*)}}

test kitlvs-8 {missing layout} -body {
    kitlvs run uxel_isoand_x1 [file join $deck_tmp nofile uxel_isoand_x1.gds] $deck_cdl [folder nolayout]
} -match glob -result {1 {kitlvs uxel_isoand_x1: FAIL (no such file: *nofile/uxel_isoand_x1.gds)}}

# make kitlvs leaves tap and fill out for this reason.
test kitlvs-9 {a cell without devices: nothing is compared, so it fails} -body {
    kitlvs run uxel_tapdh [built [file join $root build gds uxel_tapdh.gds]] \
        [file join $root cdl uxel_tapdh.cdl] [folder tap]
} -result {1 {kitlvs uxel_tapdh: FAIL (no circuit compared)}}

# ---- Antenna rules -----------------------------------------------------------
test antenna-1 {a report with one marker fails} -body {
    antenna judge uxel_isoand_x1 [file join $cases antenna_one_marker.lyrdb]
} -result {1 {antenna uxel_isoand_x1: FAIL (1 marker: Ant.b_Metal1 1)}}

test antenna-2 {three markers under two rules are all counted} -body {
    antenna judge uxel_isoand_x1 [file join $cases antenna_three_markers.lyrdb]
} -result {1 {antenna uxel_isoand_x1: FAIL (3 markers: Ant.b_Metal1 2, Ant.c 1)}}

test antenna-3 {a report without markers passes} -body {
    antenna judge uxel_isoand_x1 [file join $cases antenna_clean.lyrdb]
} -result {0 {antenna uxel_isoand_x1: PASS (0 markers, 2 rules)}}

test antenna-4 {missing report} -body {
    antenna judge uxel_isoand_x1 [file join $cases nofile.lyrdb]
} -match glob -result {1 {antenna uxel_isoand_x1: FAIL (no report: *nofile.lyrdb is missing or empty)}}

test antenna-5 {garbled report} -body {
    antenna judge uxel_isoand_x1 [file join $cases antenna_garbled.lyrdb]
} -match glob -result {1 {antenna uxel_isoand_x1: FAIL (*antenna_garbled.lyrdb does not read: XML parser error*)}}

test antenna-6 {a report that lists no rule} -body {
    antenna judge uxel_isoand_x1 [file join $cases antenna_no_rules.lyrdb]
} -match glob -result {1 {antenna uxel_isoand_x1: FAIL (*antenna_no_rules.lyrdb holds no rule)}}

test antenna-7 {another cell's report} -body {
    antenna judge uxel_lsup_x1 [file join $cases antenna_clean.lyrdb]
} -match glob -result {1 {antenna uxel_lsup_x1: FAIL (*is the report of 'uxel_isoand_x1', not uxel_lsup_x1)}}

test antenna-8 {the kit's run on the built cell passes} -body {
    antenna run uxel_isoand_x1 [built $deck_gds] [folder antenna_built]
} -match glob -result {0 {antenna uxel_isoand_x1: PASS (0 markers, * rules)}}

test antenna-9 {a 20 x 20 um Metal1 plate on input A fails the kit's run} -body {
    set dir [folder antenna_plate]
    set gds [file join $dir uxel_isoand_x1.gds]
    prepare [file join $root tests faults antenna_plate.py] [built $deck_gds] $gds
    antenna run uxel_isoand_x1 $gds [file join $dir run]
} -match glob -result {1 {antenna uxel_isoand_x1: FAIL (* markers: Ant.b_Metal1 *)}}

cleanupTests
