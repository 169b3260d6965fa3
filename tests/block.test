# ============================================================================
# block.test: lanes, 3.3 V nets, rows, taps, density and block report
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root block report.tcl]
source [file join $root block rows.tcl]
source [file join $root block lanes.tcl]
source [file join $root block density.tcl]

set rundir [file join $root build tests runs block]
file delete -force $rundir
file mkdir $rundir

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# ---- Registry to VDDH-level pins -------------------------------------------
test vddh-1 {the registry gives lsup OUT and lsdn IN} {
    uxel::block::vddh_pins
} {uxel_lsup_x1 OUT uxel_lsdn_x1 IN}
test vddh-2 {an input on VDDH in a new entry joins the list} -setup {
    set saved $uxel::registry::cells
} -body {
    dict set uxel::registry::cells uxel_lsupen_x1 {
        role up-shifter ports {IN EN OUT VDD VDDH VSS} inputs {IN EN} outputs {OUT}
        supplies {VDD VDDH VSS} rails {IN VDD EN VDDH OUT VDDH} edges {K H}
        functions {OUT {IN & EN}}
    }
    uxel::block::vddh_pins
} -cleanup {
    set uxel::registry::cells $saved
} -result {uxel_lsup_x1 OUT uxel_lsdn_x1 IN uxel_lsupen_x1 {EN OUT}}
test vddh-3 {a pin moved to VDD leaves the list} -setup {
    set saved $uxel::registry::cells
} -body {
    dict set uxel::registry::cells uxel_lsdn_x1 rails {IN VDD OUT VDD}
    uxel::block::vddh_pins
} -cleanup {
    set uxel::registry::cells $saved
} -result {uxel_lsup_x1 OUT}
test vddh-4 {shifters are the up- and down-shifters} { uxel::block::shifters } {uxel_lsup_x1 uxel_lsdn_x1}

# ---- Connections to nets ---------------------------------------------------
set lane {
    {lane0_up   uxel_lsup_x1    IN  lane0_a}
    {lane0_up   uxel_lsup_x1    OUT lane0_high}
    {lane0_down uxel_lsdn_x1    IN  lane0_high}
    {lane0_down uxel_lsdn_x1    OUT lane0_low}
    {lane1_up   uxel_lsup_x1    OUT lane1_high}
    {lane0_iso  uxel_isoand_x1  Y   lane0_a}
    {flop       sg13g2_dfrbpq_1 D   lane0_low}
}
test nets-1 {only nets on VDDH-level pins, each once, sorted} {
    uxel::block::vddh_nets $lane
} {lane0_high lane1_high}
test nets-2 {the order of the connections does not matter} {
    uxel::block::vddh_nets [lreverse $lane]
} {lane0_high lane1_high}
test nets-3 {a kit cell pin of the same name is not VDDH-level} {
    uxel::block::vddh_nets {{buffer sg13g2_buf_1 OUT some_net} {inverter sg13g2_inv_1 IN other}}
} {}
test nets-4 {a VDDH-level pin on no net fails} {
    fails {uxel::block::vddh_nets {{lane0_up uxel_lsup_x1 OUT {}}}} "*lane0_up/OUT (uxel_lsup_x1) is on no net*"
} ok
test nets-5 {a garbled connection fails} {
    fails {uxel::block::vddh_nets {{lane0_up uxel_lsup_x1 OUT}}} "*is not {instance master pin net}*"
} ok
test nets-6 {no connections, no nets} { uxel::block::vddh_nets {} } {}

# ---- Supply pins -----------------------------------------------------------
test supply-1 {pins off VDDH or on no net are listed, others not} {
    uxel::block::supply_misses {
        {a uxel_lsup_x1 VDDH VDDH}
        {b uxel_lsup_x1 VDDH VDD}
        {c uxel_lsup_x1 VDDH {}}
        {d uxel_lsup_x1 VDD  VDD}
    } VDDH
} {{b uxel_lsup_x1 VDD} {c uxel_lsup_x1 {}}}
test supply-2 {every pin on its net: nothing listed} {
    uxel::block::supply_misses {{a uxel_lsup_x1 VDDH VDDH}} VDDH
} {}
test supply-3 {a garbled connection fails} {
    fails {uxel::block::supply_misses {{a VDDH}} VDDH} "*is not {instance master pin net}*"
} ok

# ---- Free stretches and one-site gaps --------------------------------------
test gap-1 {a one-site gap between two cells} {
    uxel::block::one_site_gaps 0 4800 480 {{0 960} {1440 4800}}
} 960
test gap-2 {a two-site gap is left to kit fillers} {
    uxel::block::one_site_gaps 0 4800 480 {{0 960} {1920 4800}}
} {}
test gap-3 {abutting cells leave no gap} {
    uxel::block::one_site_gaps 0 4800 480 {{0 960} {960 4800}}
} {}
test gap-4 {one-site gaps at both row ends} {
    uxel::block::one_site_gaps 0 4800 480 {{480 4320}}
} {0 4320}
test gap-5 {unsorted and overlapping cells, both orders} {
    list [uxel::block::one_site_gaps 0 4800 480 {{2400 4800} {0 1440} {960 1920}}] \
         [uxel::block::one_site_gaps 0 4800 480 {{960 1920} {0 1440} {2400 4800}}]
} {1920 1920}
test gap-6 {a gap off the site grid fails} {
    fails {uxel::block::one_site_gaps 0 4800 480 {{0 1000} {1480 4800}}} "*off the 480 site grid*"
} ok
test gap-7 {a cell past the row end is clipped} {
    uxel::block::free_stretches 0 4800 {{0 960} {4320 5280}}
} {{960 4320}}
test gap-8 {a reversed interval fails} {
    fails {uxel::block::free_stretches 0 4800 {{960 0}}} "*empty or reversed*"
} ok
test gap-9 {a garbled interval fails} {
    fails {uxel::block::free_stretches 0 4800 {{0 x}}} "*is not two integers*"
} ok

# ---- Row-end taps ----------------------------------------------------------
test tap-1 {taps at both ends, far apart, pass} {
    uxel::block::tap_faults 0 80000 {{0 960} {79040 80000}}
} {}
test tap-2 {a last tap one unit short of the end fails} {
    uxel::block::tap_faults 0 80000 {{0 960} {79039 79999}}
} {{no tap at the end (80000)}}
test tap-3 {no tap at the start} {
    uxel::block::tap_faults 0 20000 {{480 1440} {19040 20000}}
} {{no tap at the start (0)}}
test tap-4 {no tap at the end} {
    uxel::block::tap_faults 0 20000 {{0 960} {10000 10960}}
} {{no tap at the end (20000)}}
test tap-5 {taps in either order give the same faults} {
    list [uxel::block::tap_faults 0 20000 {{1 961} {10000 10960} {19000 19960}}] \
         [uxel::block::tap_faults 0 20000 {{19000 19960} {10000 10960} {1 961}}]
} [lrepeat 2 {{no tap at the start (0)} {no tap at the end (20000)}}]
test tap-6 {a row with no tap} {
    uxel::block::tap_faults 0 20000 {}
} {{no tap in the row}}
test tap-7 {a garbled tap fails} {
    fails {uxel::block::tap_faults 0 20000 {{0 960} {x 20000}}} "*is not two integers*"
} ok

# ---- Lane generator --------------------------------------------------------
# {master name} of every instance line of a netlist
proc instances {text} {
    lmap {- master name} [regexp -all -inline -line {^    (sg13g2_\S+|uxel_\S+)\s+(\S+)\s+\(} $text] {
        list $master $name
    }
}
proc wires {text} {
    set out {}
    foreach {- list} [regexp -all -inline -line {^    wire (.*);$} $text] {
        lappend out {*}[split [string map {" " ""} $list] ,]
    }
    return $out
}
test lanes-1 {48 lanes: each uxel cell 48 times, a launch and a capture flop a lane and the enable flop} {
    set counts [dict create]
    foreach instance [instances [uxel::lanes::netlist 48]] { dict incr counts [lindex $instance 0] }
    lsort -stride 2 -index 0 $counts
} {sg13g2_dfrbpq_1 97 uxel_isoand_x1 48 uxel_lsdn_x1 48 uxel_lsup_x1 48}
test lanes-2 {instance and net names are unique, one set a lane} {
    set text [uxel::lanes::netlist 48]
    set names [lmap instance [instances $text] {lindex $instance 1}]
    list [llength $names] [llength [lsort -unique $names]] [llength [wires $text]] [llength [lsort -unique [wires $text]]] \
        [expr {"lane47_capture" in $names && "lane48_launch" ni $names}]
} {241 241 193 193 1}
test lanes-3 {the buses are N bits wide and the first line says generated and by what} {
    set text [uxel::lanes::netlist 5]
    list [regexp -all -line {wire \[4:0\] (din|dout)} $text] [lindex [split $text \n] 0]
} {2 {// Generated by block/lanes.tcl with 5 lanes (make block-netlist); do not edit.}}
test lanes-4 {a lane count that is no whole number from 1 to 9999 fails} {
    lmap count {0 -1 4.5 08 abc "" 10000} {
        fails {uxel::lanes::netlist $count} "lane count '$count' is not a whole number*"
    }
} {ok ok ok ok ok ok ok}
test lanes-5 {the kit-only twin has the same names and no uxel cell} {
    set uxel [instances [uxel::lanes::netlist 6]]
    set kit  [instances [uxel::lanes::netlist 6 1]]
    list [expr {[lmap i $uxel {lindex $i 1}] eq [lmap i $kit {lindex $i 1}]}] \
        [lsort -unique [lmap i $kit {lindex $i 0}]]
} {1 {sg13g2_buf_1 sg13g2_dfrbpq_1 sg13g2_nor2b_1}}
test lanes-6 {wrong arguments fail} {
    fails {uxel::lanes::main {48}} "usage:*"
} ok
test lanes-7 {the command line writes the file it is given} {
    set path [file join $rundir lanes7 uxel_block.v]
    uxel::lanes::main [list 3 $path]
    set f [open $path]
    set text [read $f]
    close $f
    expr {$text eq [uxel::lanes::netlist 3]}
} 1

# ---- Density search ----------------------------------------------------------
# A stand-in probe that legalises up to LIMIT, 3 points above the setting, and
# logs each call
proc stand_in {limit percent} {
    lappend ::asked $percent
    expr {$percent <= $limit ? [list pass [expr {$percent + 3}]] : {fail none}}
}
test density-1 {the limit is found exactly, both ends first, within the bound} {
    set ::asked {}
    set found [uxel::density::search {stand_in 73} 40 95]
    list [dict get $found limit] [lrange $::asked 0 1] \
        [expr {[llength $::asked] <= [uxel::density::run_bound 40 95]}] [llength [dict get $found runs]]
} {73 {40 95} 1 8}
test density-2 {limits at the low end and just under the high end} {
    list [dict get [uxel::density::search {stand_in 40} 40 95] limit] \
         [dict get [uxel::density::search {stand_in 94} 40 95] limit]
} {40 94}
test density-3 {a range whose low end already fails} {
    fails {uxel::density::search {stand_in 30} 40 95} "*does not legalise at the low end, 40 %*"
} ok
test density-4 {a range whose high end passes} {
    fails {uxel::density::search {stand_in 97} 40 95} "*legalises at the high end, 95 %*"
} ok
proc erring {limit bad percent} {
    if {$percent == $bad} { error "GPL-0307" }
    stand_in $limit $percent
}
test density-5 {a flow error in the middle fails the search} {
    fails {uxel::density::search {erring 73 67} 40 95} "flow error at 67 %: GPL-0307"
} ok
test density-6 {a flow error at either end fails the search} {
    list [fails {uxel::density::search {erring 73 40} 40 95} "flow error at 40 %*"] \
         [fails {uxel::density::search {erring 73 95} 40 95} "flow error at 95 %*"]
} {ok ok}
test density-7 {an answer other than pass or fail fails the search} {
    fails {uxel::density::search {apply {{p} {return PASS}}} 40 95} "*answered 'PASS', not pass or fail*"
} ok
test density-8 {a bad range fails} {
    list [fails {uxel::density::search {stand_in 73} 95 40} "*empty or reversed*"] \
         [fails {uxel::density::search {stand_in 73} 60 60} "*empty or reversed*"] \
         [fails {uxel::density::search {stand_in 73} 0 60} "utilisation '0'*"] \
         [fails {uxel::density::search {stand_in 73} 40 100} "utilisation '100'*"]
} {ok ok ok ok}
test density-9 {run bounds} {
    list [uxel::density::run_bound 40 95] [uxel::density::run_bound 40 41] [uxel::density::run_bound 40 42]
} {8 2 3}

# The stand-in flow (tests/cases/density_flow.tcl) writes the flow's logs and
# database, so that the probe reads them as it reads the flow's.
proc flow_search {name limit error_at {low 40} {high 95}} {
    set dir [file join $::rundir $name]
    file delete -force $dir
    uxel::density::search [list uxel::density::flow_probe \
        [list tclsh [file join $::cases density_flow.tcl] $limit $error_at] $dir] $low $high
}
test density-10 {through the flow's files: the limit, one folder a run} {
    set found [flow_search density10 73 none]
    list [dict get $found limit] [lsort [glob -tails -directory [file join $rundir density10] u*]]
} {73 {u40 u67 u70 u72 u73 u74 u81 u95}}
test density-11 {a flow that stops before detailed placement fails the search} {
    fails {flow_search density11 73 81} "flow error at 81 %: the flow stopped outside detailed placement*GPL-0307*"
} ok
test density-12 {a flow that ends with no placed database fails the search} {
    fails {flow_search density12 73 silent} "flow error at 40 %: the flow ended with no placed database*"
} ok
test density-13 {the low end failing through the flow's files} {
    fails {flow_search density13 30 none} "*does not legalise at the low end*"
} ok
test density-14 {through the flow's files: each run's final utilisation, none after a failed one} {
    set found [flow_search density14 73 none]
    list [dict get $found final] [lrange [dict get $found runs] 0 2]
} {76 {{40 pass 43} {95 fail none} {67 pass 70}}}
test density-15 {a placed run whose log holds no design area line fails the search} {
    fails {flow_search density15 73 noarea} "flow error at 40 %: */3_5_place_dp.log: no 'Design area' line"
} ok
test density-16 {a placed run whose design area line is garbled fails the search} {
    fails {flow_search density16 73 garbled} "flow error at 40 %: */3_5_place_dp.log: unread design area line 'Design area 6536 um^2 43.0% utilization.'"
} ok
test density-17 {a probe answer with no usable final utilisation fails the search} {
    list [fails {uxel::density::search {apply {{p} {return pass}}} 40 95} "flow error at 40 %: the probe answered 'pass', not pass or fail and a final utilisation"] \
         [fails {uxel::density::search {apply {{p} {return {pass none}}}} 40 95} "flow error at 40 %: final utilisation 'none' is not a whole percent*"] \
         [fails {uxel::density::search {apply {{p} {return {pass 101}}}} 40 95} "flow error at 40 %: final utilisation '101'*"] \
         [fails {uxel::density::search {apply {{p} {expr {$p > 60 ? {fail 0} : {pass 50}}}}} 40 95} "flow error at 95 %: final utilisation '0'*"]
} {ok ok ok ok}

# ---- Final utilisation -----------------------------------------------------
# The end of a detailed placement log as the flow writes it (ORFS report_metrics)
set place_text {[INFO DPL-0023] HPWL delta               -0.7 %
[INFO FLW-0012] Placement violations .
estimate_parasitics -placement
Report metrics stage 3, detailed place...

==========================================================================
detailed place report_design_area
--------------------------------------------------------------------------
Design area 11552 um^2 76% utilization.
source /work/block/place_post.tcl
}
test final-1 {the final utilisation is read from the design area line} {
    uxel::density::final_utilisation $place_text t
} 76
test final-2 {a log with no design area line fails} {
    fails {uxel::density::final_utilisation [string map {"Design area 11552 um^2 76% utilization.\n" ""} $place_text] t} "t: no 'Design area' line"
} ok
test final-3 {garbled design area lines fail} {
    lmap bad {
        "Design area 11552 um^2 76.2% utilization."
        "Design area 11552 um^2 % utilization."
        "Design area 11552 um^2 76 % utilization."
        "Design area 11552 u^2 76% utilization."
        "  Design area 11552 um^2 76% utilization."
        "Design area 11552 um^2 76% utilization"
    } {
        fails {uxel::density::final_utilisation [string map [list "Design area 11552 um^2 76% utilization." $bad] $place_text] t} "t: unread design area line*"
    }
} {ok ok ok ok ok ok}
test final-4 {two design area lines fail} {
    fails {uxel::density::final_utilisation "$place_text\nDesign area 11552 um^2 76% utilization." t} "t: 2 'Design area' lines, not one"
} ok
test final-5 {1 and 100 % read; 0 and 101 % fail} {
    set at {}
    foreach percent {1 100 0 101} {
        set text [string map [list "76%" "$percent%"] $place_text]
        if {[catch {uxel::density::final_utilisation $text t} result]} { set result [string match "t: final utilisation '$percent' is not*" $result] }
        lappend at $result
    }
    set at
} {1 100 1 1}
test final-6 {the final utilisation of the run at the limit, runs in either order} {
    set runs {{40 pass 43} {95 fail none} {67 pass 70} {81 fail none} {74 fail none} {70 pass 74} {72 pass 75} {73 pass 76}}
    list [uxel::density::final_at $runs 73] [uxel::density::final_at [lreverse $runs] 73] \
         [uxel::density::final_at $runs 72] [uxel::density::final_at [lreverse $runs] 72]
} {76 76 75 75}
test final-7 {no run, two runs or a failed run at the limit fail} {
    list [fails {uxel::density::final_at {{40 pass 43}} 73} "0 runs at 73 %, not one"] \
         [fails {uxel::density::final_at {{73 pass 76} {73 pass 77}} 73} "2 runs at 73 %, not one"] \
         [fails {uxel::density::final_at {{73 fail none}} 73} "the run at 73 % did not pass"]
} {ok ok ok}

set result_text "variant uxel\nlow 40\nhigh 95\nlimit 73\nfinal 76\nruns {{40 pass 43} {95 fail none} {73 pass 76} {74 fail none}}\n"
test result-1 {a search result reads back} {
    dict get [uxel::density::parse_result $result_text t] limit
} 73
test result-2 {a missing key fails} {
    fails {uxel::density::parse_result [string map {"limit 73\n" ""} $result_text] t} "t: no 'limit'"
} ok
test result-3 {a limit outside the range fails} {
    fails {uxel::density::parse_result [string map {"limit 73" "limit 95"} $result_text] t} "*limit 95 lies outside 40 to 95 %"
} ok
test result-4 {a garbled line fails} {
    fails {uxel::density::parse_result "$result_text\nlimit" t} "t: unread line 'limit'"
} ok
test result-5 {the summary gives the gap and needs the uxel and the kit result} {
    set uxel [uxel::density::parse_result $result_text t]
    set kit [dict merge $uxel {variant kit limit 85}]
    list [lindex [regexp -line -inline {^gap .*$} [uxel::density::summary $uxel $kit 48 0.2 1 600 {make density} abc 2026-12-20]] 0] \
         [fails {uxel::density::summary $kit $uxel 48 0.2 1 600 {make density} abc 2026-12-20} "results of variants kit and uxel*"]
} {{gap 12} ok}
test result-6 {a final utilisation that is not the one of the run at the limit fails} {
    list [fails {uxel::density::parse_result [string map {"final 76" "final 77"} $result_text] t} "t: final 77 is not 76, *"] \
         [fails {uxel::density::parse_result [string map {"{73 pass 76}" "{73 fail none}"} $result_text] t} "t: the run at 73 % did not pass"] \
         [fails {uxel::density::parse_result [string map {"final 76\n" ""} $result_text] t} "t: no 'final'"]
} {ok ok ok}
test result-7 {a garbled run fails} {
    list [fails {uxel::density::parse_result [string map {"{95 fail none}" "{95 fail}"} $result_text] t} "t: run '95 fail' is not*"] \
         [fails {uxel::density::parse_result [string map {"{40 pass 43}" "{40 pass none}"} $result_text] t} "t: run '40 pass none': final utilisation 'none'*"] \
         [fails {uxel::density::parse_result [string map {"{40 pass 43}" "{40 placed 43}"} $result_text] t} "t: run '40 placed 43' is not*"] \
         [fails {uxel::density::parse_result [string map [list "runs \{\{40" "runs \{\{\{40"] $result_text] t} "t: unread line*"]
} {ok ok ok ok}

# uxel and kit results with given settings and final utilisations
proc result_pair {uxel_limit uxel_final kit_limit kit_final} {
    set uxel [uxel::density::parse_result $::result_text t]
    dict set uxel limit $uxel_limit
    dict set uxel final $uxel_final
    dict set uxel runs [list [list $uxel_limit pass $uxel_final]]
    set kit [dict merge $uxel [list variant kit limit $kit_limit final $kit_final runs [list [list $kit_limit pass $kit_final]]]]
    list $uxel $kit
}
test result-8 {the summary gives both measures for both blocks and both gaps} {
    set text [uxel::density::summary {*}[result_pair 66 76 85 90] 48 0.2 1 600 {make density} abc 2026-12-20]
    lmap key {uxel_limit uxel_final kit_limit kit_final gap final_gap uxel_probes} {
        lindex [regexp -line -inline "^$key .*\$" $text] 0
    }
} {{uxel_limit 66} {uxel_final 76} {kit_limit 85} {kit_final 90} {gap 19} {final_gap 14} {uxel_probes {{66 pass 76}}}}
test result-9 {the gaps are kit-only less uxel, in both orders} {
    list [uxel::density::gaps {*}[result_pair 66 76 85 90]] [uxel::density::gaps {*}[result_pair 85 90 66 76]]
} {{19 14} {-19 -14}}
test result-10 {the summary reads back in the datasheet's parser} {
    set text [uxel::density::summary {*}[result_pair 66 76 85 90] 48 0.2 1 600 {make density} abc 2026-12-20]
    set density [uxel::blockreport::parse_density $text t]
    list [dict get $density uxel_final] [dict get $density kit_final] [dict get $density final_gap] [dict get $density kit_probes]
} {76 90 14 {{85 pass 90}}}

# ---- Report parsing --------------------------------------------------------
set sta_text {
shifters 16
period 5
setup_slack 2.715
setup_from iso_flop/Q
setup_to lane6_capture/D
setup_worst 2.715
hold_slack 1.26
hold_from lane5_launch/Q
hold_to lane5_capture/D
hold_worst 0.76
}
test figures-1 {a full figures file reads} {
    dict get [uxel::blockreport::parse_figures $sta_text $uxel::blockreport::sta_keys t] setup_slack
} 2.715
test figures-2 {a missing figure fails} {
    fails {uxel::blockreport::parse_figures [string map {"hold_worst 0.76" ""} $sta_text] $uxel::blockreport::sta_keys t} "*no 'hold_worst'*"
} ok
test figures-3 {a figure given twice fails} {
    fails {uxel::blockreport::parse_figures "$sta_text\nperiod 5" $uxel::blockreport::sta_keys t} "*'period' given twice*"
} ok
test figures-4 {a slack that is no number fails} {
    fails {uxel::blockreport::parse_figures [string map {"setup_slack 2.715" "setup_slack INF"} $sta_text] $uxel::blockreport::sta_keys t} "*'setup_slack' is 'INF', not a number*"
} ok
test figures-8 {a NaN slack fails} {
    fails {uxel::blockreport::parse_figures [string map {"hold_slack 1.26" "hold_slack NaN"} $sta_text] $uxel::blockreport::sta_keys t} "*'hold_slack' is 'NaN', not a number*"
} ok
test figures-5 {an unknown line fails} {
    fails {uxel::blockreport::parse_figures "$sta_text\nWarning: something" $uxel::blockreport::sta_keys t} "*unknown figure 'Warning:'*"
} ok
test figures-6 {a list figure with too few values fails} {
    fails {uxel::blockreport::parse_figures "count sg13g2_inv_1" $uxel::blockreport::db_keys t} "*'count' needs 2 values*"
} ok
test figures-7 {an empty file fails} {
    fails {uxel::blockreport::parse_figures "" $uxel::blockreport::sta_keys t} "*no 'shifters'*"
} ok

test wires-1 {lengths add up} {
    uxel::blockreport::parse_wires "tool net total_wl #pins \ndrt: a 10.5 2\ndrt: b 4.5 3\n"
} {15.0 2}
test wires-2 {a garbled line fails} {
    fails {uxel::blockreport::parse_wires "tool net total_wl #pins \ndrt: a ten 2\n"} "*unread line 'drt: a ten 2'*"
} ok
test wires-3 {no header fails} {
    fails {uxel::blockreport::parse_wires "drt: a 10.5 2\n"} "*not the header*"
} ok
test wires-4 {no routed net fails} {
    fails {uxel::blockreport::parse_wires "tool net total_wl #pins \n"} "*no routed net*"
} ok

set run_text "command make block\ncommit 1234567\ndate 2026-12-20\nflow_s 81\nthreads 2\nmachine_cores 8\n"
test run-1 {a full run record reads} {
    dict get [uxel::blockreport::parse_run $run_text] flow_s
} 81
test run-2 {a missing key fails} {
    fails {uxel::blockreport::parse_run [string map {"threads 2\n" ""} $run_text]} "*no 'threads'*"
} ok
test run-3 {a wall time that is no whole number fails} {
    fails {uxel::blockreport::parse_run [string map {"flow_s 81" "flow_s 81.5"} $run_text]} "*flow_s is '81.5'*"
} ok
test run-4 {an unknown key fails} {
    fails {uxel::blockreport::parse_run "$run_text\nseconds 3"} "*unknown key 'seconds'*"
} ok

# ---- Corners and ports -----------------------------------------------------
test corner-1 {every locked corner has a kit and a project Liberty} {
    lmap name [uxel::bench::corner_names] {
        set c [uxel::bench::corner $name]
        list [file tail [uxel::blockreport::kit_lib $c]] [file tail [uxel::blockreport::uxel_lib $c]]
    }
} {{sg13g2_stdcell_typ_1p20V_25C.lib uxel_typ_1p20V_3p30V_25C.lib} {sg13g2_stdcell_slow_1p08V_125C.lib uxel_slow_1p08V_3p00V_125C.lib}}
test corner-2 {a cold corner names m40C} {
    file tail [uxel::blockreport::kit_lib {name cold process ff vdd 1.32 temp -40}]
} sg13g2_stdcell_fast_1p32V_m40C.lib
test corner-3 {an unknown process fails} {
    fails {uxel::blockreport::kit_lib {name nokit process xx vdd 1.2 temp 25}} "*no kit Liberty for process 'xx'*"
} ok
test corner-4 {a corner with no project Liberty fails} {
    fails {uxel::blockreport::uxel_lib {name nokit_1p20V_25C}} "*uxel_nokit_1p20V_25C.lib is not readable*"
} ok

test ports-1 {bus bits fold, in either order} {
    list [uxel::blockreport::fold_ports {{d[0] INPUT SIGNAL} {d[1] INPUT SIGNAL} {clk INPUT CLOCK}}] \
         [uxel::blockreport::fold_ports {{clk INPUT CLOCK} {d[1] INPUT SIGNAL} {d[0] INPUT SIGNAL}}]
} [lrepeat 2 [list {clk INPUT CLOCK} [list {d[1:0]} INPUT SIGNAL]]]
test ports-2 {a bus with a gap fails} {
    fails {uxel::blockreport::fold_ports {{d[0] INPUT SIGNAL} {d[2] INPUT SIGNAL}}} "*bus d has gaps*"
} ok

# ---- Datasheet -------------------------------------------------------------
set db_text {
die_width_um 126.63
die_height_um 126.63
die_um2 16035.2
core_um2 5446.8
cell_um2 2271.6
fill_um2 3175.2
rows uxel_dh 9
count uxel_lsup_x1 8
count sg13g2_dfrbpq_1 17
stacked uxel_lsup_x1 3
stacked uxel_lsdn_x1 0
stacked uxel_isoand_x1 1
stacked uxel_tapdh 0
stacked uxel_filldh 0
port din[0] INPUT SIGNAL
port din[1] INPUT SIGNAL
supply VDDH POWER 8 Metal3 TopMetal1
wires none
}
set density_text {# Generated by 'make density' (block/density.tcl); do not edit.
lanes 48
uxel_limit 74
uxel_final 78
uxel_low 40
uxel_high 95
uxel_runs 8
uxel_probes {{40 pass 43} {95 fail none} {67 pass 71} {81 fail none} {74 pass 78} {77 fail none} {75 fail none} {76 fail none}}
kit_limit 86
kit_final 91
kit_low 40
kit_high 98
kit_runs 8
kit_probes {{40 pass 44} {98 fail none} {69 pass 73} {83 pass 88} {90 fail none} {86 pass 91} {88 fail none} {87 fail 93}}
gap 12
final_gap 13
addon 0.2
threads 1
density_s 640
command {make density}
commit 1234567
date 2026-12-20
}
test density-file-1 {the density record reads, comment lines aside} {
    dict get [uxel::blockreport::parse_density $density_text t] kit_limit
} 86
test density-file-2 {a gap that is not the kit limit less the uxel limit fails} {
    fails {uxel::blockreport::parse_density [string map {"gap 12" "gap -12"} $density_text] t} "t: gap -12 is not 86 - 74"
} ok
test density-file-3 {a missing limit fails} {
    fails {uxel::blockreport::parse_density [string map {"uxel_limit 74" ""} $density_text] t} "t: no 'uxel_limit'"
} ok
test density-file-4 {a limit that is no number fails} {
    fails {uxel::blockreport::parse_density [string map {"kit_limit 86" "kit_limit none"} $density_text] t} "*'kit_limit' is 'none', not a number*"
} ok
test density-file-5 {both final utilisations and their gap read} {
    set density [uxel::blockreport::parse_density $density_text t]
    list [dict get $density uxel_final] [dict get $density kit_final] [dict get $density final_gap]
} {78 91 13}
test density-file-6 {a missing final utilisation or final gap fails} {
    list [fails {uxel::blockreport::parse_density [string map {"uxel_final 78\n" ""} $density_text] t} "t: no 'uxel_final'"] \
         [fails {uxel::blockreport::parse_density [string map {"final_gap 13\n" ""} $density_text] t} "t: no 'final_gap'"] \
         [fails {uxel::blockreport::parse_density [string map {"kit_probes " "kit_runs_list "} $density_text] t} "*unknown figure 'kit_runs_list'"]
} {ok ok ok}
test density-file-7 {a garbled final utilisation fails} {
    list [fails {uxel::blockreport::parse_density [string map {"kit_final 91" "kit_final 91%"} $density_text] t} "*'kit_final' is '91%', not a number*"] \
         [fails {uxel::blockreport::parse_density [string map {"uxel_final 78" "uxel_final 78 %"} $density_text] t} "*'uxel_final' needs one value*"]
} {ok ok}
test density-file-8 {a final gap that is not the kit final less the uxel final fails, in both orders} {
    list [fails {uxel::blockreport::parse_density [string map {"final_gap 13" "final_gap -13"} $density_text] t} "t: final_gap -13 is not 91 - 78"] \
         [fails {uxel::blockreport::parse_density [string map {"final_gap 13" "final_gap 12"} $density_text] t} "t: final_gap 12 is not 91 - 78"]
} {ok ok}
test density-file-9 {a uxel block above its twin gives negative gaps} {
    set swapped [string map {uxel_ kit_ kit_ uxel_ "gap 12" "gap -12" "final_gap 13" "final_gap -13"} $density_text]
    set density [uxel::blockreport::parse_density $swapped t]
    list [dict get $density uxel_limit] [dict get $density kit_final] [dict get $density gap] [dict get $density final_gap]
} {86 78 -12 -13}
test density-file-10 {a final utilisation that is not the one of the run at the limit fails} {
    list [fails {uxel::blockreport::parse_density [string map {"uxel_final 78" "uxel_final 79" "final_gap 13" "final_gap 12"} $density_text] t} "t: uxel_final 79 is not the final utilisation of one passing run at uxel_limit 74"] \
         [fails {uxel::blockreport::parse_density [string map {"{86 pass 91}" "{86 fail none}"} $density_text] t} "t: kit_final 91 is not the final utilisation of one passing run at kit_limit 86"] \
         [fails {uxel::blockreport::parse_density [string map {"{40 pass 44}" "{86 pass 91} {40 pass 44}" "kit_runs 8" "kit_runs 9"} $density_text] t} "t: kit_final 91 is not*"]
} {ok ok ok}
test density-file-11 {garbled runs fail} {
    list [fails {uxel::blockreport::parse_density [string map {"{95 fail none}" "{95 fail}"} $density_text] t} "t: uxel_probes: run '95 fail' is not*"] \
         [fails {uxel::blockreport::parse_density [string map {"{40 pass 44}" "{40 pass none}"} $density_text] t} "t: kit_probes: run '40 pass none' is not*"] \
         [fails {uxel::blockreport::parse_density [string map {"{67 pass 71}" "{67 pass 7.1}"} $density_text] t} "t: uxel_probes: run '67 pass 7.1' is not*"] \
         [fails {uxel::blockreport::parse_density [string map {"kit_runs 8" "kit_runs 7"} $density_text] t} "t: kit_probes does not hold kit_runs (7) runs"] \
         [fails {uxel::blockreport::parse_density [join [lmap line [split $density_text \n] {
             expr {[string match "uxel_probes *" $line] ? [list uxel_probes "\{40"] : $line}
         }] \n] t} "t: uxel_probes does not hold*"]
} {ok ok ok ok ok}

proc sheet {{db ""}} {
    if {$db eq ""} { set db [uxel::blockreport::parse_figures $::db_text $uxel::blockreport::db_keys t] }
    set timing [dict create]
    foreach corner {typ slow} {
        dict set timing $corner [dict merge \
            [uxel::blockreport::parse_figures $::sta_text $uxel::blockreport::sta_keys t] {libs {a.lib b.lib}}]
    }
    uxel::blockreport::build $db {1828.8 77} $timing [uxel::blockreport::parse_run $::run_text] \
        [uxel::blockreport::parse_density $::density_text t] results
}
test sheet-1 {sections 1 to 8 in order, the first line says generated} {
    set text [sheet]
    list [string match "<!-- Generated by*" $text] [regexp -all -inline -line {^## [0-9]+} $text]
} {1 {{## 1} {## 2} {## 3} {## 4} {## 5} {## 6} {## 7} {## 8}}}
test sheet-2 {every table follows a sentence} {
    set lines [split [sheet] \n]
    set bad {}
    for {set i 1} {$i < [llength $lines]} {incr i} {
        if {[string match "|*" [lindex $lines $i]] && ![string match "|*" [lindex $lines $i-1]]} {
            if {![regexp {[.:]$} [lindex $lines $i-2]] || [lindex $lines $i-1] ne ""} { lappend bad $i }
        }
    }
    set bad
} {}
test sheet-3 {a uxel cell missing from the block is listed with 0} {
    regexp -line {^\| uxel_filldh \| fill \| 0 \| 0 \|$} [sheet]
} 1
test sheet-6 {uxel instances under a rail via stack, none given for kit cells} {
    set text [sheet]
    list [regexp -line {^\| uxel_lsup_x1 \| up-shifter \| 8 \| 3 \|$} $text] \
         [regexp -line {^\| uxel_isoand_x1 \| isolation \| 0 \| 1 \|$} $text] \
         [regexp -line {^\| sg13g2_dfrbpq_1 \| kit \| 17 \|  \|$} $text]
} {1 1 1}
test sheet-7 {a uxel master with no stacked line, or two, fails} {
    set db [uxel::blockreport::parse_figures $::db_text $uxel::blockreport::db_keys t]
    set none [dict replace $db stacked [lrange [dict get $db stacked] 1 end]]
    set twice [dict replace $db stacked [concat [dict get $db stacked] {{uxel_lsup_x1 4}}]]
    set garbled [dict replace $db stacked [lreplace [dict get $db stacked] 0 0 {uxel_lsup_x1 three}]]
    lmap db [list $none $twice $garbled] {
        fails {sheet $db} "*'stacked uxel_lsup_x1'*"
    }
} {ok ok ok}
test sheet-4 {utilisation is cell area over core area} {
    regexp -line {^\| utilisation \| 41.7 % \|$} [sheet]
} 1

test sheet-5 {the density section gives both limits, the gap and the kit stand-ins} {
    set text [sheet]
    list [regexp -line {^\| uxel_block, 48 lanes \| 74 % \| 40 to 95 % \| 8 \|$} $text] \
         [regexp -line {^\| kit-only twin, 48 lanes \| 86 % \| 40 to 98 % \| 8 \|$} $text] \
         [regexp -line {^\| gap \| 12 points \|  \|  \|$} $text] \
         [regexp {sg13g2_nor2b_1 for uxel_isoand_x1, sg13g2_buf_1 for uxel_lsup_x1, sg13g2_buf_1 for uxel_lsdn_x1} $text]
} {1 1 1 1}
test sheet-8 {the density section gives both final utilisations and their gap, each table after a sentence} {
    set text [sheet]
    list [regexp -line {^\| uxel_block, 48 lanes \| 78 % \|$} $text] \
         [regexp -line {^\| kit-only twin, 48 lanes \| 91 % \|$} $text] \
         [regexp -line {^\| gap \| 13 points \|$} $text] \
         [regexp {The final utilisation of the run at each limit is:\n\n\| block \| final utilisation at the limit \|} $text] \
         [regexp {port buffers} $text] [regexp {not buffered} $text]
} {1 1 1 1 1 0}
test main-1 {a results folder without the parasitics fails} {
    set dir [file join $rundir main1]
    file mkdir $dir
    foreach name {6_final.odb 6_final.v 6_final.sdc} { close [open [file join $dir $name] w] }
    fails {uxel::blockreport::main [list $dir [file join $dir run.txt] [file join $dir out.md]]} "*no */6_final.spef"
} ok
test main-2 {a run record with a missing key fails before any tool runs} {
    set dir [file join $rundir main2]
    file mkdir $dir
    foreach name {6_final.odb 6_final.v 6_final.sdc 6_final.spef} { close [open [file join $dir $name] w] }
    set f [open [file join $dir run.txt] w]
    puts $f "command make block"
    close $f
    fails {uxel::blockreport::main [list $dir [file join $dir run.txt] [file join $dir out.md]]} "*run record: no 'commit'*"
} ok
test main-4 {a missing density record fails before any tool runs} -setup {
    set saved $uxel::blockreport::density_file
    set uxel::blockreport::density_file [file join $rundir nosuch density.txt]
} -body {
    set dir [file join $rundir main4]
    file mkdir $dir
    foreach name {6_final.odb 6_final.v 6_final.sdc 6_final.spef} { close [open [file join $dir $name] w] }
    set f [open [file join $dir run.txt] w]
    puts -nonewline $f $run_text
    close $f
    fails {uxel::blockreport::main [list $dir [file join $dir run.txt] [file join $dir out.md]]} "no */nosuch/density.txt: run make density"
} -cleanup {
    set uxel::blockreport::density_file $saved
} -result ok
test main-3 {wrong arguments fail} {
    fails {uxel::blockreport::main {one two}} "usage:*"
} ok

# ---- OpenROAD: hooks on small netlists -------------------------------------
# Each case links a netlist of tests/cases with the project's LEF and typical
# Liberty, runs the floorplan hook and prints one line of results.
proc hook_run {netlist} {
    set script [file join $::rundir hook_[file rootname [file tail $netlist]].tcl]
    set f [open $script w]
    puts $f [string map [list @ROOT@ $::root @NETLIST@ $netlist @PDK@ $::env(PDK_ROOT)] {
        set kit @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell
        read_lef $kit/lef/sg13g2_tech.lef
        read_lef $kit/lef/sg13g2_stdcell.lef
        read_lef @ROOT@/tech/uxel_dh.lef
        foreach lef [glob @ROOT@/lef/*.lef] { read_lef $lef }
        read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
        read_liberty @ROOT@/lib/uxel_typ_1p20V_3p30V_25C.lib
        read_verilog @NETLIST@
        link_design uxel_block
        source @ROOT@/block/floorplan_post.tcl
        set block [ord::get_db_block]
        set touched {}
        foreach net [$block getNets] { if {[$net isDoNotTouch]} { lappend touched [$net getName] } }
        foreach inst [$block getInsts] { if {[$inst isDoNotTouch]} { lappend touched [$inst getName] } }
        puts "RESULT [lsort $touched]"
    }]
    close $f
    set rc [catch {exec openroad -no_init -exit $script 2>@1} out]
    if {[regexp -line {^RESULT (.*)$} $out -> result]} { return [list $rc $result] }
    if {[regexp {floorplan_post.tcl: [^\n]*} $out message]} { return [list $rc $message] }
    return [list $rc $out]
}
test hook-1 {dont_touch on the 3.3 V net and both shifters} {
    hook_run [file join $cases block_good.v]
} {0 {high lane_down lane_up}}
test hook-2 {a 3.3 V net at a block port fails} {
    hook_run [file join $cases block_port.v]
} {1 {floorplan_post.tcl: VDDH-level net high reaches a block port}}
test hook-3 {a block with no shifter fails} {
    hook_run [file join $cases block_noshifter.v]
} {1 {floorplan_post.tcl: the block has no VDDH-level net or no shifter}}

test hook-4 {a generated netlist of two lanes: dont_touch on both 3.3 V nets and all four shifters} {
    set netlist [file join $rundir hook4 uxel_block.v]
    uxel::lanes::main [list 2 $netlist]
    hook_run $netlist
} {0 {lane0_down lane0_high lane0_up lane1_down lane1_high lane1_up}}

cleanupTests
