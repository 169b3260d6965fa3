# ============================================================================
# rows.tcl: row-end taps and one-site gaps of uxel_dh rows
# ============================================================================

namespace eval uxel::block {}

# ---- Intervals -------------------------------------------------------------

# INTERVALS are {xmin xmax} lists in one unit; each must hold xmin < xmax.
proc uxel::block::check_intervals {intervals} {
    foreach interval $intervals {
        if {[llength $interval] != 2 || ![string is integer -strict [lindex $interval 0]]
            || ![string is integer -strict [lindex $interval 1]]} {
            error "interval '$interval' is not two integers"
        }
        lassign $interval low high
        if {$low >= $high} { error "interval '$interval' is empty or reversed" }
    }
}

# Free stretches of a row from START to END that INTERVALS leave, as {xmin xmax}.
proc uxel::block::free_stretches {start end intervals} {
    check_intervals [list [list $start $end]]
    check_intervals $intervals
    set out {}
    set at $start
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {$low > $at} { lappend out [list $at [expr {min($low, $end)}]] }
        set at [expr {max($at, $high)}]
        if {$at >= $end} { break }
    }
    if {$at < $end} { lappend out [list $at $end] }
    return [lmap stretch $out { if {[lindex $stretch 1] > [lindex $stretch 0]} { set stretch } else { continue } }]
}

# ---- Fill ------------------------------------------------------------------

# Left edges of the free stretches exactly one SITE wide. A stretch that is no
# whole number of sites means a cell off the site grid, and fails.
proc uxel::block::one_site_gaps {start end site intervals} {
    set out {}
    foreach stretch [free_stretches $start $end $intervals] {
        lassign $stretch low high
        if {($low - $start) % $site != 0 || ($high - $low) % $site != 0} {
            error "free stretch $low to $high is off the $site site grid from $start"
        }
        if {$high - $low == $site} { lappend out $low }
    }
    return $out
}

# ---- Taps ------------------------------------------------------------------

# Faults of a row from START to END whose taps cover TAPS ({xmin xmax} each):
# a row end without a tap.
proc uxel::block::tap_faults {start end taps} {
    check_intervals [list [list $start $end]]
    check_intervals $taps
    if {[llength $taps] == 0} { return [list "no tap in the row"] }
    set out {}
    if {[tcl::mathfunc::min {*}[lmap tap $taps {lindex $tap 0}]] != $start} {
        lappend out "no tap at the start ($start)"
    }
    if {[tcl::mathfunc::max {*}[lmap tap $taps {lindex $tap 1}]] != $end} {
        lappend out "no tap at the end ($end)"
    }
    return $out
}

# ---- Database --------------------------------------------------------------

# {xmin xmax} of every instance that overlaps ROW's height.
proc uxel::block::db_row_intervals {block row {master ""}} {
    set box [$row getBBox]
    set out {}
    foreach inst [$block getInsts] {
        if {$master ne "" && [[$inst getMaster] getName] ne $master} { continue }
        set b [$inst getBBox]
        if {[$b yMax] <= [$box yMin] || [$b yMin] >= [$box yMax]} { continue }
        if {[$b xMax] <= [$box xMin] || [$b xMin] >= [$box xMax]} { continue }
        lappend out [list [$b xMin] [$b xMax]]
    }
    return $out
}

proc uxel::block::db_rows {block site} {
    set out {}
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq $site} { lappend out $row }
    }
    return $out
}
