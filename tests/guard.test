# ============================================================================
# guard.test: the routed block's VDDH-net guard in OpenROAD
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells registry.tcl]

set cases [file join $root tests cases]
set out   [file join $root build tests guard]
set guard [file join $root block vddh_guard.tcl]
file delete -force $out
file mkdir $out

# ---- LEF views --------------------------------------------------------------
# The platform's LEFs are read where ORFS keeps them; without FLOW_HOME their
# paths do not exist and every DEF case fails.
set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
set platform [file join $flow platforms ihp-sg13g2 lef]
set lefs [list [file join $platform sg13g2_tech.lef] [file join $platform sg13g2_stdcell.lef] \
              [file join $root tech uxel_dh.lef]]
foreach cell [uxel::registry::names] { lappend lefs [file join $root lef $cell.lef] }

# ---- Runners ----------------------------------------------------------------

# The guard in its own openroad process, with only the UXEL_ inputs given;
# returns {status output}.
proc guard_run {settings {script ""}} {
    if {$script eq ""} { set script $::guard }
    set command [list env -u UXEL_ODB -u UXEL_DEF -u UXEL_LEFS]
    dict for {name value} $settings { lappend command $name=$value }
    lappend command openroad -exit -no_init -no_splash $script
    return [guard_child $command]
}

proc guard_child {command} {
    set status 0
    if {[catch {exec {*}$command < /dev/null 2>@1} text options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        # exec appends its own line to the output of a failing child
        regsub {\n?child process exited abnormally$} $text "" text
    }
    return [list $status $text]
}

proc guard_def {name {extra_lefs {}}} {
    return [guard_run [list UXEL_DEF [file join $::cases $name.def] UXEL_LEFS [concat $::lefs $extra_lefs]]]
}

# pass or fail when the exit status and the last line agree, else why not
proc guard_verdict {result} {
    lassign $result status text
    set lines [split [string trimright $text] \n]
    set last  [lindex $lines end]
    set count [llength [lsearch -all -regexp $lines {^vddh guard: }]]
    if {$count != 1} { return "$count verdict lines; last line '$last'" }
    if {$status == 0 && [string match "vddh guard: PASS (*)" $last]} { return pass }
    if {$status == 1 && [string match "vddh guard: FAIL (*)" $last]} { return fail }
    return "status $status disagrees with '$last'"
}

# The verdict, then each pattern that no output line matches
proc guard_judged {result args} {
    set lines [split [lindex $result 1] \n]
    set out [list [guard_verdict $result]]
    foreach pattern $args {
        if {[lsearch -glob $lines $pattern] < 0} { lappend out "no line '$pattern'" }
    }
    return $out
}

# A small openroad script that writes an odb from the given inputs
proc guard_odb {odb {def ""} {extra_lefs {}}} {
    set script [file join $::out write_odb.tcl]
    set f [open $script w]
    puts $f {foreach lef $::env(LEFS) { read_lef $lef }}
    puts $f {if {$::env(DEF) ne ""} { read_def $::env(DEF) }}
    puts $f {write_db $::env(ODB)}
    close $f
    set command [list env LEFS=[concat $::lefs $extra_lefs] DEF=$def ODB=$odb \
                     openroad -exit -no_init -no_splash $script]
    lassign [guard_child $command] status text
    if {$status != 0 || ![file isfile $odb]} { error "odb $odb not written: $text" }
    return $odb
}

# A copy of the guard beside a registry changed by MAP
proc guard_tree {name map} {
    set tree [file join $::out $name]
    file mkdir [file join $tree block] [file join $tree cells]
    file copy -force $::guard [file join $tree block vddh_guard.tcl]
    set f [open [file join $::root cells registry.tcl] r]
    set text [read $f]
    close $f
    set changed [string map $map $text]
    if {$changed eq $text} { error "registry map $map changes nothing" }
    set f [open [file join $tree cells registry.tcl] w]
    puts -nonewline $f $changed
    close $f
    return [file join $tree block vddh_guard.tcl]
}

# ---- Lanes ------------------------------------------------------------------

test guard-1 {a clean lane between kit flip-flops passes} {
    guard_judged [guard_def guard_clean] "net hv: pass (u_up/OUT, u_dn/IN)" "vddh guard: PASS (1 nets)"
} pass
test guard-2 {a kit buffer on the lane fails on both halves, naming it} {
    guard_judged [guard_def guard_buffer] \
        "net hv: FAIL*" "  net hv: instance rebuffer1 (master sg13g2_buf_1) pin A *" \
        "net hv_buf: FAIL*" "  net hv_buf: instance rebuffer1 (master sg13g2_buf_1) pin X *" \
        "vddh guard: FAIL (2 of 2 VDDH-level nets*"
} fail
test guard-3 {a kit antenna diode on the lane fails} {
    guard_judged [guard_def guard_antenna] \
        "  net hv: instance ANTENNA_1 (master sg13g2_antennanp) pin A *" "vddh guard: FAIL (1 of 1 *"
} fail
test guard-4 {the lane on a block port fails} {
    guard_judged [guard_def guard_port] "  net hv: block port probe: the 3.3 V nets must stay inside the block"
} fail
test guard-5 {a VDD-level uxel input on the lane fails} {
    guard_judged [guard_def guard_uxel_vdd_pin] "  net hv: instance u_iso2 (master uxel_isoand_x1) pin A *"
} fail
test guard-6 {a block without shifters fails} {
    guard_judged [guard_def guard_no_shifter] \
        "vddh guard: FAIL (no net of guard_no_shifter reaches uxel_lsup_x1/OUT or uxel_lsdn_x1/IN*"
} fail
test guard-7 {a uxel master missing from the registry fails while the lane passes} {
    guard_judged [guard_def guard_unknown_master [file join $cases guard_nosuch.lef]] \
        "instance u_new: master uxel_nosuch_x1 is not in cells/registry.tcl" \
        "net hv: pass (u_up/OUT, u_dn/IN)" "vddh guard: FAIL (instances of uxel masters missing from the registry: 1)"
} fail
test guard-8 {two clean lanes pass, each judged} {
    guard_judged [guard_def guard_two_lanes] "net hv_a: pass*" "net hv_b: pass*" "vddh guard: PASS (2 nets)"
} pass
test guard-9 {a buffer on the first of two lanes fails, the second passes} {
    guard_judged [guard_def guard_two_lanes_buffer_a] "net hv_a: FAIL*" "net hv_a_buf: FAIL*" "net hv_b: pass*" \
        "vddh guard: FAIL (2 of 3 VDDH-level nets*"
} fail
test guard-10 {a buffer on the second of two lanes fails, the first passes} {
    guard_judged [guard_def guard_two_lanes_buffer_b] "net hv_a: pass*" "net hv_b: FAIL*" "net hv_b_buf: FAIL*" \
        "vddh guard: FAIL (2 of 3 VDDH-level nets*"
} fail

# ---- Databases --------------------------------------------------------------

test guard-odb-1 {the clean lane as an odb passes} {
    set odb [guard_odb [file join $out clean.odb] [file join $cases guard_clean.def]]
    guard_judged [guard_run [list UXEL_ODB $odb]] "net hv: pass*" "vddh guard: PASS (1 nets)"
} pass
test guard-odb-2 {the buffered lane as an odb fails} {
    set odb [guard_odb [file join $out buffer.odb] [file join $cases guard_buffer.def]]
    guard_judged [guard_run [list UXEL_ODB $odb]] "  net hv: instance rebuffer1 (master sg13g2_buf_1) pin A *"
} fail
test guard-odb-3 {an odb with libraries and no block fails} {
    set odb [guard_odb [file join $out noblock.odb]]
    guard_judged [guard_run [list UXEL_ODB $odb]] "vddh guard: FAIL (the database holds no block)"
} fail

# ---- Missing and garbled inputs ---------------------------------------------

test guard-in-1 {an empty environment fails} {
    guard_judged [guard_run {}] "vddh guard: FAIL (neither UXEL_ODB nor UXEL_DEF is set)"
} fail
test guard-in-2 {a missing odb fails} {
    guard_judged [guard_run [list UXEL_ODB [file join $out nofile.odb]]] "vddh guard: FAIL (UXEL_ODB *nofile.odb: no such file)"
} fail
test guard-in-3 {a missing DEF fails} {
    guard_judged [guard_run [list UXEL_DEF [file join $cases nofile.def] UXEL_LEFS $lefs]] \
        "vddh guard: FAIL (UXEL_DEF *nofile.def: no such file)"
} fail
test guard-in-4 {a DEF cut in its net section fails} {
    set f [open [file join $cases guard_clean.def] r]
    set text [read $f]
    close $f
    set cut [string range $text 0 [expr {[string first "( u_dn IN )" $text] + 4}]]
    set def [file join $out guard_cut.def]
    set f [open $def w]
    puts -nonewline $f $cut
    close $f
    guard_judged [guard_run [list UXEL_DEF $def UXEL_LEFS $lefs]] "vddh guard: FAIL (read_def *guard_cut.def: *"
} fail
test guard-in-5 {a cut odb fails} {
    set odb [guard_odb [file join $out whole.odb] [file join $cases guard_clean.def]]
    set f [open $odb rb]
    set data [read $f 4000]
    close $f
    set cut [file join $out cut.odb]
    set f [open $cut wb]
    puts -nonewline $f $data
    close $f
    guard_judged [guard_run [list UXEL_ODB $cut]] "vddh guard: FAIL (read_db *cut.odb: *"
} fail
test guard-in-6 {a DEF without LEFs fails} {
    guard_judged [guard_run [list UXEL_DEF [file join $cases guard_clean.def]]] "vddh guard: FAIL (UXEL_DEF * is set without UXEL_LEFS)"
} fail
test guard-in-7 {a missing LEF fails} {
    guard_judged [guard_run [list UXEL_DEF [file join $cases guard_clean.def] UXEL_LEFS [concat $lefs [file join $out nofile.lef]]]] \
        "vddh guard: FAIL (UXEL_LEFS *nofile.lef: no such file)"
} fail
test guard-in-8 {LEFs short of a master in the DEF fail} {
    guard_judged [guard_run [list UXEL_DEF [file join $cases guard_clean.def] UXEL_LEFS [lrange $lefs 0 2]]] \
        "vddh guard: FAIL (read_def *guard_clean.def: *"
} fail
test guard-in-9 {an odb and a DEF together fail} {
    set odb [guard_odb [file join $out both.odb] [file join $cases guard_clean.def]]
    guard_judged [guard_run [list UXEL_ODB $odb UXEL_DEF [file join $cases guard_clean.def] UXEL_LEFS $lefs]] \
        "vddh guard: FAIL (UXEL_ODB is set together with UXEL_DEF or UXEL_LEFS*"
} fail

# ---- Registry ---------------------------------------------------------------

test guard-reg-1 {a VDDH rail on the isolation cell's A lets it on the lane and fails its flip-flop} {
    set script [guard_tree iso_a_vddh [list "rails     {A VDD ISO VDD Y VDD}" "rails     {A VDDH ISO VDD Y VDD}"]]
    guard_judged [guard_run [list UXEL_DEF [file join $cases guard_uxel_vdd_pin.def] UXEL_LEFS $lefs] $script] \
        "net hv: pass (u_up/OUT, u_dn/IN, u_iso2/A)" \
        "  net launch_q: instance u_launch (master sg13g2_dfrbpq_1) pin Q *"
} fail
test guard-reg-2 {a registry without VDDH pins fails} {
    set script [guard_tree no_vddh [list "rails     {IN VDD OUT VDDH}" "rails     {IN VDD OUT VDD}" \
                                         "rails     {IN VDDH OUT VDD}" "rails     {IN VDD OUT VDD}"]]
    guard_judged [guard_run [list UXEL_DEF [file join $cases guard_clean.def] UXEL_LEFS $lefs] $script] \
        "vddh guard: FAIL (cells/registry.tcl names no VDDH-level pin)"
} fail
test guard-reg-3 {a registry that does not load fails} {
    set script [guard_tree broken [list "rails     {IN VDD OUT VDDH}" "rails     {IN VDD OUT VCC}"]]
    guard_judged [guard_run [list UXEL_DEF [file join $cases guard_clean.def] UXEL_LEFS $lefs] $script] \
        "vddh guard: FAIL (cells/registry.tcl names does not answer: *"
} fail

# ---- Make target ------------------------------------------------------------

proc guard_make {args} {
    return [guard_child [list env -u UXEL_ODB -u UXEL_DEF -u UXEL_LEFS \
                       make -C $::root --no-print-directory block-guard {*}$args]]
}

test guard-make-1 {make block-guard without UXEL_ODB fails} {
    lassign [guard_make] status text
    list [expr {$status != 0}] [string match "*make block-guard: UXEL_ODB is empty*" $text]
} {1 1}
test guard-make-2 {make block-guard passes the clean odb} {
    set odb [guard_odb [file join $out make_clean.odb] [file join $cases guard_clean.def]]
    lassign [guard_make UXEL_ODB=$odb] status text
    list $status [string match "*\nvddh guard: PASS (1 nets)*" $text]
} {0 1}
test guard-make-3 {make block-guard fails the buffered odb} {
    set odb [guard_odb [file join $out make_buffer.odb] [file join $cases guard_buffer.def]]
    lassign [guard_make UXEL_ODB=$odb] status text
    list [expr {$status != 0}] [string match "*\nvddh guard: FAIL (2 of 2 VDDH-level nets*" $text]
} {1 1}

cleanupTests
