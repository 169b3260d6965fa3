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
# A stand-in probe that legalises up to LIMIT and logs each call
proc stand_in {limit percent} {
    lappend ::asked $percent
    expr {$percent <= $limit ? "pass" : "fail"}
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

set result_text "variant uxel\nlow 40\nhigh 95\nlimit 73\nruns {{40 pass} {95 fail}}\n"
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
uxel_low 40
uxel_high 95
uxel_runs 8
kit_limit 86
kit_low 40
kit_high 98
kit_runs 8
gap 12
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
