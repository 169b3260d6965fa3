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
    variable result_keys {variant low high limit final runs}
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

# A final utilisation: a whole percent from 1 to 100, or none after a failed
# run that reached no report.
proc uxel::density::check_final {value outcome} {
    if {$outcome eq "fail" && $value eq "none"} { return }
    if {![regexp {^([1-9][0-9]?|100)$} $value]} {
        error "final utilisation '$value' is not a whole percent from 1 to 100"
    }
}

# One run of PROBE at PERCENT, appended as {percent outcome final} to the list
# RUNS names. Anything but pass or fail with a final utilisation is an error,
# and so is a run past BOUND.
proc uxel::density::ask {probe percent runs_name bound} {
    upvar 1 $runs_name runs
    if {[llength $runs] >= $bound} { error "the search needs more than $bound runs" }
    if {[catch {{*}$probe $percent} answer]} {
        error "flow error at $percent %: $answer"
    }
    if {[catch {llength $answer} count] || $count != 2 || [lindex $answer 0] ni {pass fail}} {
        error "flow error at $percent %: the probe answered '$answer', not pass or fail and a final utilisation"
    }
    lassign $answer outcome final
    if {[catch {check_final $final $outcome} message]} {
        error "flow error at $percent %: $message"
    }
    lappend runs [list $percent $outcome $final]
    return $outcome
}

# The final utilisation of the one run at SETTING, which must have passed
proc uxel::density::final_at {runs setting} {
    set found [lsearch -all -inline -exact -index 0 $runs $setting]
    if {[llength $found] != 1} { error "[llength $found] runs at $setting %, not one" }
    lassign [lindex $found 0] - outcome final
    if {$outcome ne "pass"} { error "the run at $setting % did not pass" }
    return $final
}

# PROBE is a command prefix, called with one utilisation, that answers pass
# or fail and the final utilisation. Both ends are tried first: the low end
# must pass and the high end fail, so that the limit lies inside the range.
# Returns a dict with limit (the highest setting that passed), final (its
# final utilisation) and runs ({percent outcome final} in the order run).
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
    return [dict create limit $pass final [final_at $runs $pass] runs $runs]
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

# Final utilisation of report_design_area in a detailed placement log. Every
# line that names the design area must read exactly as OpenROAD writes it, and
# there must be one.
proc uxel::density::final_utilisation {text what} {
    set found {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string first "Design area" $line] < 0} { continue }
        if {![regexp {^Design area ([1-9][0-9]*) um\^2 ([0-9]+)% utilization\.$} $line -> area percent]} {
            error "$what: unread design area line '$line'"
        }
        lappend found $percent
    }
    if {[llength $found] == 0} { error "$what: no 'Design area' line" }
    if {[llength $found] > 1} { error "$what: [llength $found] 'Design area' lines, not one" }
    set percent [lindex $found 0]
    if {[catch {check_final $percent pass} message]} { error "$what: $message" }
    return $percent
}

# Runs COMMAND (the flow's make command, less its work folder, utilisation and
# target) to detailed placement in DIR/uPERCENT, a new folder each run. A
# placed database is a pass, and DPL-0036 in the detailed placement log a fail.
# Answers the outcome and the final utilisation from that log. A failed run
# stops before the report, so its figure is none unless the log holds one.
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
    if {!$rc && [file isfile $placed]} {
        if {![file readable $dpl]} { error "the placed run left no detailed placement log $dpl" }
        return [list pass [final_utilisation [uxel::bench::read_file $dpl] $dpl]]
    }
    if {$rc && [file readable $dpl]} {
        set text [uxel::bench::read_file $dpl]
        if {[regexp {DPL-0036} $text]} {
            if {[string first "Design area" $text] < 0} { return {fail none} }
            return [list fail [final_utilisation $text $dpl]]
        }
    }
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
    lappend out "final [dict get $found final]"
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

    # Runs, and the final utilisation at the limit
    if {[catch {llength [dict get $out runs]} count] || $count == 0} { error "$what: no runs" }
    foreach run [dict get $out runs] {
        if {[catch {llength $run} count] || $count != 3 || [lindex $run 1] ni {pass fail}} {
            error "$what: run '$run' is not {percent pass|fail final}"
        }
        lassign $run percent outcome final
        if {[catch {check_percent $percent; check_final $final $outcome} message]} { error "$what: run '$run': $message" }
    }
    if {[catch {final_at [dict get $out runs] [dict get $out limit]} final]} { error "$what: $final" }
    if {[dict get $out final] ne $final} {
        error "$what: final [dict get $out final] is not $final, the final utilisation of the run at the limit"
    }
    return $out
}

# Kit-only less uxel: {setting_gap final_gap}
proc uxel::density::gaps {uxel kit} {
    return [list [expr {[dict get $kit limit] - [dict get $uxel limit]}] \
                 [expr {[dict get $kit final] - [dict get $uxel final]}]]
}

# The file that report.tcl reads: both limits in both measures, the gaps, the
# runs of each search and the run of make density.
proc uxel::density::summary {uxel kit lanes addon threads seconds command commit date} {
    if {[dict get $uxel variant] ne "uxel" || [dict get $kit variant] ne "kit"} {
        error "results of variants [dict get $uxel variant] and [dict get $kit variant], not uxel and kit"
    }
    set out {}
    lappend out "# Generated by '$command' (block/density.tcl); do not edit."
    lappend out "lanes $lanes"
    foreach {name result} [list uxel $uxel kit $kit] {
        lappend out "${name}_limit [dict get $result limit]"
        lappend out "${name}_final [dict get $result final]"
        lappend out "${name}_low [dict get $result low]"
        lappend out "${name}_high [dict get $result high]"
        lappend out "${name}_runs [llength [dict get $result runs]]"
        lappend out "${name}_probes [list [dict get $result runs]]"
    }
    lassign [gaps $uxel $kit] gap final_gap
    lappend out "gap $gap"
    lappend out "final_gap $final_gap"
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
        puts "density $variant: legalises up to CORE_UTILIZATION [dict get $found limit] %, final utilisation [dict get $found final] % ([llength [dict get $found runs]] runs: [join [lmap r [dict get $found runs] {join $r { }}] {, }])"
    } elseif {$mode eq "summary" && [llength $argv] == 9} {
        lassign $argv - uxel_file kit_file lanes addon threads seconds out command
        set uxel [parse_result [uxel::bench::read_file $uxel_file] $uxel_file]
        set kit  [parse_result [uxel::bench::read_file $kit_file] $kit_file]
        set commit [exec git -C $root describe --always --dirty --abbrev=7]
        set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
        uxel::bench::write_file $out [summary $uxel $kit $lanes $addon $threads $seconds $command $commit $date]
        lassign [gaps $uxel $kit] gap final_gap
        puts "density: CORE_UTILIZATION uxel [dict get $uxel limit] %, kit only [dict get $kit limit] %, gap $gap points; final utilisation uxel [dict get $uxel final] %, kit only [dict get $kit final] %, gap $final_gap points; $out"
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
