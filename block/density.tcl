# ============================================================================
# density.tcl: highest utilisation at which the block legalises
# ============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] benches common.tcl]

namespace eval uxel::density {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Flow paths under one run's WORK_HOME
    variable place_log {logs ihp-sg13g2 uxel_block base 3_5_place_dp.log}
    variable place_odb {results ihp-sg13g2 uxel_block base 3_place.odb}

    # Keys of one variant's search result
    variable result_keys {variant low high limit runs}
    variable variants {uxel kit}
}

# ---- Search ----------------------------------------------------------------

proc uxel::density::check_percent {value} {
    if {![regexp {^[1-9][0-9]?$} $value]} {
        error "utilisation '$value' is not a whole percent from 1 to 99"
    }
}

# Runs that the search may need from LOW to HIGH: both ends, then halving.
proc uxel::density::run_bound {low high} {
    set bound 2
    for {set span [expr {$high - $low}]} {$span > 1} {set span [expr {($span + 1) / 2}]} {
        incr bound
    }
    return $bound
}

# One run of PROBE at PERCENT, appended to the list RUNS names. Anything but
# pass or fail is an error, and so is a run past BOUND.
proc uxel::density::ask {probe percent runs_name bound} {
    upvar 1 $runs_name runs
    if {[llength $runs] >= $bound} { error "the search needs more than $bound runs" }
    if {[catch {{*}$probe $percent} outcome]} {
        error "flow error at $percent %: $outcome"
    }
    if {$outcome ni {pass fail}} {
        error "flow error at $percent %: the probe answered '$outcome', not pass or fail"
    }
    lappend runs [list $percent $outcome]
    return $outcome
}

# PROBE is a command prefix, called with one utilisation, that answers pass
# or fail. Both ends are tried first: the low end must pass and the high end
# fail, so that the limit lies inside the range. Returns a dict with limit
# (the highest utilisation that passed) and runs ({percent outcome} in the
# order run).
proc uxel::density::search {probe low high} {
    check_percent $low
    check_percent $high
    if {$low >= $high} { error "range $low to $high % is empty or reversed" }
    set bound [run_bound $low $high]
    set runs {}

    if {[ask $probe $low runs $bound] ne "pass"} {
        error "the block does not legalise at the low end, $low %: lower the range"
    }
    if {[ask $probe $high runs $bound] ne "fail"} {
        error "the block legalises at the high end, $high %: raise the range"
    }
    set pass $low
    set fail $high
    while {$fail - $pass > 1} {
        set middle [expr {($pass + $fail) / 2}]
        if {[ask $probe $middle runs $bound] eq "pass"} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return [dict create limit $pass runs $runs]
}

# ---- Flow probe ------------------------------------------------------------

# The first tool error in the step logs of WORK, or the end of LOG.
proc uxel::density::first_error {work log} {
    foreach path [lsort [glob -nocomplain -directory [file join $work logs ihp-sg13g2 uxel_block base] *.log]] {
        if {[regexp -line {\[ERROR [A-Z]+-[0-9]+\].*$} [uxel::bench::read_file $path] line]} {
            return "[file tail $path]: $line"
        }
    }
    return [join [lrange [split [string trim [uxel::bench::read_file $log]] \n] end-2 end] { / }]
}

# Runs COMMAND (the flow's make command, less its work folder, utilisation and
# target) to detailed placement in DIR/uPERCENT, a new folder each run. A
# placed database is a pass, and DPL-0036 in the detailed placement log a fail.
proc uxel::density::flow_probe {command dir percent} {
    variable place_log
    variable place_odb
    set work [file normalize [file join $dir u$percent]]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set rc [catch {exec {*}$command WORK_HOME=$work CORE_UTILIZATION=$percent place > $log 2>@1}]

    set placed [file join $work {*}$place_odb]
    set dpl [file join $work {*}$place_log]
    if {!$rc && [file isfile $placed]} { return pass }
    if {$rc && [file readable $dpl] && [regexp {DPL-0036} [uxel::bench::read_file $dpl]]} { return fail }
    if {!$rc} { error "the flow ended with no placed database, see $log" }
    error "the flow stopped outside detailed placement, see $log: [first_error $work $log]"
}

# ---- Results ---------------------------------------------------------------

proc uxel::density::format_result {variant low high found} {
    set out {}
    lappend out "variant $variant"
    lappend out "low $low"
    lappend out "high $high"
    lappend out "limit [dict get $found limit]"
    lappend out "runs [list [dict get $found runs]]"
    return "[join $out \n]\n"
}

# A search result as a dict; a missing, repeated or unknown key fails.
proc uxel::density::parse_result {text what} {
    variable result_keys
    set out [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {[catch {llength $line}] || [llength $line] != 2} { error "$what: unread line '$line'" }
        lassign $line key value
        if {$key ni $result_keys} { error "$what: unknown key '$key'" }
        if {[dict exists $out $key]} { error "$what: '$key' given twice" }
        dict set out $key $value
    }
    foreach key $result_keys {
        if {![dict exists $out $key]} { error "$what: no '$key'" }
    }
    foreach key {low high limit} {
        check_percent [dict get $out $key]
    }
    if {[dict get $out limit] < [dict get $out low] || [dict get $out limit] >= [dict get $out high]} {
        error "$what: limit [dict get $out limit] lies outside [dict get $out low] to [dict get $out high] %"
    }
    return $out
}

# The file that report.tcl reads: both limits, the gap and the run.
proc uxel::density::summary {uxel kit lanes addon threads seconds command commit date} {
    if {[dict get $uxel variant] ne "uxel" || [dict get $kit variant] ne "kit"} {
        error "results of variants [dict get $uxel variant] and [dict get $kit variant], not uxel and kit"
    }
    set out {}
    lappend out "# Generated by '$command' (block/density.tcl); do not edit."
    lappend out "lanes $lanes"
    foreach {name result} [list uxel $uxel kit $kit] {
        lappend out "${name}_limit [dict get $result limit]"
        lappend out "${name}_low [dict get $result low]"
        lappend out "${name}_high [dict get $result high]"
        lappend out "${name}_runs [llength [dict get $result runs]]"
    }
    lappend out "gap [expr {[dict get $kit limit] - [dict get $uxel limit]}]"
    lappend out "addon $addon"
    lappend out "threads $threads"
    lappend out "density_s $seconds"
    lappend out "command [list $command]"
    lappend out "commit $commit"
    lappend out "date $date"
    return "[join $out \n]\n"
}

# ---- Command line ----------------------------------------------------------

# tclsh block/density.tcl search VARIANT LOW HIGH DIR COMMAND...
# tclsh block/density.tcl summary UXEL KIT LANES ADDON THREADS SECONDS OUT COMMAND
proc uxel::density::main {argv} {
    variable variants
    variable root
    set mode [lindex $argv 0]
    if {$mode eq "search" && [llength $argv] >= 6} {
        lassign $argv - variant low high dir
        if {$variant ni $variants} { error "unknown variant '$variant' (known: [join $variants {, }])" }
        set command [lrange $argv 5 end]
        set found [search [list uxel::density::flow_probe $command $dir] $low $high]
        uxel::bench::write_file [file join $dir result.txt] [format_result $variant $low $high $found]
        puts "density $variant: legalises up to [dict get $found limit] % ([llength [dict get $found runs]] runs: [join [lmap r [dict get $found runs] {join $r { }}] {, }])"
    } elseif {$mode eq "summary" && [llength $argv] == 9} {
        lassign $argv - uxel_file kit_file lanes addon threads seconds out command
        set uxel [parse_result [uxel::bench::read_file $uxel_file] $uxel_file]
        set kit  [parse_result [uxel::bench::read_file $kit_file] $kit_file]
        set commit [exec git -C $root describe --always --dirty --abbrev=7]
        set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
        uxel::bench::write_file $out [summary $uxel $kit $lanes $addon $threads $seconds $command $commit $date]
        puts "density: uxel [dict get $uxel limit] %, kit only [dict get $kit limit] %, gap [expr {[dict get $kit limit] - [dict get $uxel limit]}] points; $out"
    } else {
        error "usage: tclsh block/density.tcl search VARIANT LOW HIGH DIR COMMAND...\n   or: tclsh block/density.tcl summary UXEL KIT LANES ADDON THREADS SECONDS OUT COMMAND"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {uxel::density::main $::argv} message]} {
        puts stderr "density: $message"
        exit 1
    }
}
