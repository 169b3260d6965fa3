# ============================================================================
# registry.tcl: the uxel cells, one entry each
# ============================================================================
#
# Sourced by the layout procedures, benches and tests; run as a script it answers
# the Makefile (tclsh cells/registry.tcl names ?ROLE ...?) and the block's VDDH
# guard (vddh-pins).

namespace eval uxel::registry {
    # role: up-shifter, down-shifter, isolation, tap or fill. ports: the order of
    # the LEF, CDL and signoff's [[cell]]. rails: the supply domain each signal pin
    # swings in, VDD or VDDH (a down-shifter's IN is driven from VDDH though the
    # cell has no VDDH port). edges: left and right side edge (K or H). functions:
    # each output's Liberty function, in & | ^ ! and parentheses.
    variable cells {
        uxel_lsup_x1 {
            role      up-shifter
            ports     {IN OUT VDD VDDH VSS}
            inputs    {IN}
            outputs   {OUT}
            supplies  {VDD VDDH VSS}
            rails     {IN VDD OUT VDDH}
            edges     {K H}
            functions {OUT IN}
        }
        uxel_lsdn_x1 {
            role      down-shifter
            ports     {IN OUT VDD VSS}
            inputs    {IN}
            outputs   {OUT}
            supplies  {VDD VSS}
            rails     {IN VDDH OUT VDD}
            edges     {K K}
            functions {OUT IN}
        }
        uxel_isoand_x1 {
            role      isolation
            ports     {A ISO Y VDD VSS}
            inputs    {A ISO}
            outputs   {Y}
            supplies  {VDD VSS}
            rails     {A VDD ISO VDD Y VDD}
            edges     {K K}
            functions {Y {A & !ISO}}
        }
        uxel_tapdh {
            role      tap
            ports     {VDD VSS}
            inputs    {}
            outputs   {}
            supplies  {VDD VSS}
            rails     {}
            edges     {K K}
            functions {}
        }
        uxel_filldh {
            role      fill
            ports     {VDD VSS}
            inputs    {}
            outputs   {}
            supplies  {VDD VSS}
            rails     {}
            edges     {K K}
            functions {}
        }
    }

    variable roles {up-shifter down-shifter isolation tap fill}
    variable keys {role ports inputs outputs supplies rails edges functions}
}

proc uxel::registry::names {args} {
    variable cells
    variable roles
    foreach r $args {
        if {$r ni $roles} { error "unknown role '$r' (known: [join $roles {, }])" }
    }
    set out {}
    dict for {name entry} $cells {
        if {[llength $args] == 0 || [dict get $entry role] in $args} { lappend out $name }
    }
    return $out
}

proc uxel::registry::get {name {key ""}} {
    variable cells
    if {![dict exists $cells $name]} { error "cell '$name' is not in cells/registry.tcl" }
    set entry [dict get $cells $name]
    if {$key eq ""} { return $entry }
    if {![dict exists $entry $key]} { error "cell $name has no registry key '$key'" }
    return [dict get $entry $key]
}

# Cells with transistors: every role but tap and fill.
proc uxel::registry::with_devices {} {
    return [names up-shifter down-shifter isolation]
}

# Signal pins that swing in VDDH, as {CELL PIN} pairs in registry order.
proc uxel::registry::vddh_pins {} {
    variable cells
    set out {}
    dict for {name entry} $cells {
        foreach p [concat [dict get $entry inputs] [dict get $entry outputs]] {
            if {[dict get $entry rails $p] eq "VDDH"} { lappend out [list $name $p] }
        }
    }
    return $out
}

# ---- Functions -------------------------------------------------------------

# The pin names of a Liberty function; any character outside names, & | ^ ! and
# parentheses fails.
proc uxel::registry::function_inputs {function} {
    if {![regexp {^[A-Za-z0-9_&|^!() ]+$} $function]} {
        error "function '$function' holds a character other than names, & | ^ ! ( )"
    }
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
}

# Every assignment of 0 and 1 to PINS, as dicts.
proc uxel::registry::all_vectors {pins} {
    set out [list [dict create]]
    foreach p $pins {
        set next {}
        foreach d $out { lappend next [dict merge $d [dict create $p 0]] [dict merge $d [dict create $p 1]] }
        set out $next
    }
    return $out
}

# FUNCTION's value (0 or 1) with the pins set as VALUES (pin -> 0 or 1).
proc uxel::registry::evaluate {function values} {
    set e $function
    foreach p [lsort -decreasing [function_inputs $function]] {
        if {![dict exists $values $p]} { error "function '$function': no value for $p" }
        set v [dict get $values $p]
        if {$v ni {0 1}} { error "function '$function': $p is '$v', not 0 or 1" }
        regsub -all "\\m$p\\M" $e $v e
    }
    return [expr $e]
}

# ---- Checks ----------------------------------------------------------------

# Every entry holds every key once; signal pins and supplies are ports; each
# signal pin swings in VDD or VDDH; edges are two of K and H; each output has a
# function of the inputs, and each input is read by one.
proc uxel::registry::validate {} {
    variable cells
    variable keys
    variable roles
    dict for {name entry} $cells {
        if {[catch {dict size $entry}]} { error "registry entry $name is not a key-value list" }
        foreach k [dict keys $entry] {
            if {$k ni $keys} { error "registry entry $name: unknown key '$k'" }
        }
        foreach k $keys {
            if {![dict exists $entry $k]} { error "registry entry $name: key '$k' missing" }
        }
        dict with entry {}
        if {$role ni $roles} { error "registry entry $name: unknown role '$role'" }
        foreach p [concat $inputs $outputs $supplies] {
            if {$p ni $ports} { error "registry entry $name: $p is not among its ports" }
        }
        if {[llength $ports] != [llength [concat $inputs $outputs $supplies]]} {
            error "registry entry $name: ports are not inputs, outputs and supplies once each"
        }
        foreach p [concat $inputs $outputs] {
            if {![dict exists $rails $p] || [dict get $rails $p] ni {VDD VDDH}} {
                error "registry entry $name: signal pin $p has no rail VDD or VDDH"
            }
        }
        if {[llength $edges] != 2 || [lindex $edges 0] ni {K H} || [lindex $edges 1] ni {K H}} {
            error "registry entry $name: edges '$edges' are not two of K and H"
        }
        if {[catch {dict size $functions}] || [lsort [dict keys $functions]] ne [lsort $outputs]} {
            error "registry entry $name: functions '$functions' do not give each output once"
        }
        dict for {out f} $functions {
            set used [function_inputs $f]
            foreach p $used {
                if {$p ni $inputs} { error "registry entry $name: function of $out reads $p, not an input" }
            }
            foreach p $inputs {
                if {$p ni $used} { error "registry entry $name: input $p is not in any function" }
            }
            foreach vec [all_vectors $used] {
                if {[catch {evaluate $f $vec} v] || $v ni {0 1}} {
                    error "registry entry $name: function '$f' of $out does not evaluate to 0 or 1 ($v)"
                }
            }
        }
    }
}

uxel::registry::validate

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set cmd [lindex $::argv 0]
    switch -- $cmd {
        names     { puts [uxel::registry::names {*}[lrange $::argv 1 end]] }
        devices   { puts [uxel::registry::with_devices] }
        vddh-pins { foreach pair [uxel::registry::vddh_pins] { puts [join $pair " "] } }
        default {
            puts stderr "usage: tclsh cells/registry.tcl names ?ROLE ...? | devices | vddh-pins"
            exit 2
        }
    }
}
