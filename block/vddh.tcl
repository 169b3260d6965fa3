# ============================================================================
# vddh.tcl: VDDH-level pins and nets of the block
# ============================================================================

namespace eval uxel::block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $uxel::block::root cells registry.tcl]

# ---- Registry --------------------------------------------------------------

# Signal pins that swing in VDDH, as a dict: cell -> pins.
proc uxel::block::vddh_pins {} {
    set out [dict create]
    foreach pair [uxel::registry::vddh_pins] {
        dict lappend out {*}$pair
    }
    return $out
}

proc uxel::block::shifters {} {
    return [uxel::registry::names up-shifter down-shifter]
}

# ---- Connections -----------------------------------------------------------

# CONNECTIONS holds one {instance master pin net} list for each instance pin.
# The result is every net that meets a VDDH-level pin, sorted. A VDDH-level
# pin on no net fails, because its shifter then drives or reads nothing.
proc uxel::block::vddh_nets {connections} {
    set pins [vddh_pins]
    set nets {}
    foreach connection $connections {
        if {[llength $connection] != 4} {
            error "connection '$connection' is not {instance master pin net}"
        }
        lassign $connection instance master pin net
        if {![dict exists $pins $master] || $pin ni [dict get $pins $master]} { continue }
        if {$net eq ""} { error "VDDH-level pin $instance/$pin ($master) is on no net" }
        lappend nets $net
    }
    return [lsort -unique $nets]
}

# Instance pins of the uxel cells in an OpenROAD block, as vddh_nets reads them.
# Every VDDH-level pin of the registry must be a pin of its LEF master.
proc uxel::block::db_connections {block} {
    set pins [vddh_pins]
    set out {}
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {![dict exists $pins $master]} { continue }
        foreach pin [dict get $pins $master] {
            set iterm [$inst findITerm $pin]
            if {$iterm eq "NULL" || $iterm eq ""} {
                error "instance [$inst getName] ($master) has no pin $pin"
            }
            set net [$iterm getNet]
            lappend out [list [$inst getName] $master $pin \
                [expr {$net eq "NULL" || $net eq "" ? "" : [$net getName]}]]
        }
    }
    return $out
}

# Instances whose master is a shifter of the registry, sorted.
proc uxel::block::db_shifters {block} {
    set masters [shifters]
    set out {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] in $masters} { lappend out [$inst getName] }
    }
    return [lsort $out]
}

# ---- Supply pins -----------------------------------------------------------

# Instance pins named NET that sit on another net or on none, as
# {instance master net} lists; CONNECTIONS as vddh_nets reads them.
proc uxel::block::supply_misses {connections net} {
    set out {}
    foreach connection $connections {
        if {[llength $connection] != 4} {
            error "connection '$connection' is not {instance master pin net}"
        }
        lassign $connection instance master pin on
        if {$pin eq $net && $on ne $net} { lappend out [list $instance $master $on] }
    }
    return $out
}

# Every pin named NET in the block is on net NET, and at least one is.
proc uxel::block::db_check_supply {block net} {
    set connections {}
    foreach inst [$block getInsts] {
        set iterm [$inst findITerm $net]
        if {$iterm eq "NULL" || $iterm eq ""} { continue }
        set on [$iterm getNet]
        lappend connections [list [$inst getName] [[$inst getMaster] getName] $net \
            [expr {$on eq "NULL" || $on eq "" ? "" : [$on getName]}]]
    }
    if {[llength $connections] == 0} { error "no instance has a $net pin" }
    set misses [supply_misses $connections $net]
    if {[llength $misses] > 0} {
        error "[llength $misses] $net pins are off net $net: [lrange $misses 0 4]"
    }
    return [llength $connections]
}
