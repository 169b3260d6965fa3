# ============================================================================
# vddh_guard.tcl: 3.3 V nets of the routed block reach no kit cell
# ============================================================================

namespace eval ::uxel::guard {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ---- Helpers ----------------------------------------------------------------

# Nothing after a stop could be judged, so the verdict is FAIL at once. A
# message of several lines is printed whole ahead of the one-line verdict.
proc ::uxel::guard::stop {reason} {
    set lines [split [string trim $reason] \n]
    if {[llength $lines] > 1} { puts [join $lines \n] }
    puts "vddh guard: FAIL ([lindex $lines 0])"
    exit 1
}

proc ::uxel::guard::setting {name} {
    if {![info exists ::env($name)]} { return "" }
    return [string trim $::env($name)]
}

proc ::uxel::guard::read_input {command path what} {
    if {![file isfile $path]} { stop "$what $path: no such file" }
    if {[catch {$command $path} message]} { stop "$command $path: $message" }
}

# ---- Registry ---------------------------------------------------------------

# Returns {CELLS PINS}: every registry cell, and each VDDH-level pin as CELL/PIN.
proc ::uxel::guard::registry {} {
    variable root
    set script [file join $root cells registry.tcl]
    if {[catch {exec tclsh $script names} cells]} {
        stop "cells/registry.tcl names does not answer: $cells"
    }
    if {[catch {exec tclsh $script vddh-pins} text]} {
        stop "cells/registry.tcl vddh-pins does not answer: $text"
    }
    set pins {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> cell pin]} {
            stop "cells/registry.tcl vddh-pins: '$line' is not CELL PIN"
        }
        lappend pins $cell/$pin
    }
    if {[llength $cells] == 0} { stop "cells/registry.tcl names no cell" }
    if {[llength $pins] == 0}  { stop "cells/registry.tcl names no VDDH-level pin" }
    return [list $cells $pins]
}

# ---- Database ---------------------------------------------------------------

proc ::uxel::guard::open_block {} {
    set odb  [setting UXEL_ODB]
    set def  [setting UXEL_DEF]
    set lefs [regexp -all -inline {\S+} [setting UXEL_LEFS]]

    if {$odb ne "" && ($def ne "" || [llength $lefs] > 0)} {
        stop "UXEL_ODB is set together with UXEL_DEF or UXEL_LEFS; give the odb alone"
    }
    if {$odb ne ""} {
        read_input read_db $odb UXEL_ODB
    } elseif {$def ne ""} {
        if {[llength $lefs] == 0} { stop "UXEL_DEF $def is set without UXEL_LEFS" }
        foreach lef $lefs { read_input read_lef $lef UXEL_LEFS }
        read_input read_def $def UXEL_DEF
    } else {
        stop "neither UXEL_ODB nor UXEL_DEF is set"
    }

    set chip [[ord::get_db] getChip]
    if {$chip eq "NULL"} { stop "the database holds no block" }
    set block [$chip getBlock]
    if {$block eq "NULL"} { stop "the database holds no block" }
    return $block
}

# ---- Masters ----------------------------------------------------------------

# A uxel master unknown to the registry has unknown rails, so none may pass.
# Returns the count of such instances.
proc ::uxel::guard::unknown_masters {block cells} {
    set count 0
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {[string match uxel_* $master] && $master ni $cells} {
            puts "instance [$inst getName]: master $master is not in cells/registry.tcl"
            incr count
        }
    }
    return $count
}

# ---- VDDH-level nets --------------------------------------------------------

# A net is VDDH-level when any of its pins is a registry VDDH pin. Every other
# instance pin on it fails, whatever the instance (kit cell, antenna diode,
# filler, uxel pin of the VDD domain), and so does every block port.
# Returns {CHECKED FAILED}.
proc ::uxel::guard::judge_nets {block vddh_pins} {
    set nets [dict create]
    foreach net [$block getNets] { dict set nets [$net getName] $net }

    set checked 0
    set failed  0
    foreach name [lsort -dictionary [dict keys $nets]] {
        set net  [dict get $nets $name]
        set good {}
        set bad  {}
        foreach iterm [$net getITerms] {
            set inst   [$iterm getInst]
            set master [[$inst getMaster] getName]
            set pin    [[$iterm getMTerm] getName]
            if {"$master/$pin" in $vddh_pins} {
                lappend good [$inst getName]/$pin
            } else {
                lappend bad "instance [$inst getName] (master $master) pin $pin is no VDDH-level uxel pin"
            }
        }
        if {[llength $good] == 0} { continue }
        foreach bterm [$net getBTerms] {
            lappend bad "block port [$bterm getName]: the 3.3 V nets must stay inside the block"
        }

        incr checked
        if {[llength $bad] == 0} {
            puts "net $name: pass ([join $good {, }])"
            continue
        }
        incr failed
        puts "net $name: FAIL ([llength $bad] of [expr {[llength $good] + [llength $bad]}] connections)"
        foreach line $bad { puts "  net $name: $line" }
    }
    return [list $checked $failed]
}

# ---- Verdict ----------------------------------------------------------------

proc ::uxel::guard::run {} {
    lassign [registry] cells vddh_pins
    set block   [open_block]
    set unknown [unknown_masters $block $cells]
    lassign [judge_nets $block $vddh_pins] checked failed

    set reasons {}
    if {$checked == 0} {
        lappend reasons "no net of [$block getName] reaches [join $vddh_pins { or }], so there was nothing to judge"
    }
    if {$failed > 0}  { lappend reasons "$failed of $checked VDDH-level nets reach other pins or ports" }
    if {$unknown > 0} { lappend reasons "instances of uxel masters missing from the registry: $unknown" }
    if {[llength $reasons] > 0} {
        puts "vddh guard: FAIL ([join $reasons {; }])"
        exit 1
    }
    puts "vddh guard: PASS ($checked nets)"
}

::uxel::guard::run
