# ============================================================================
# block.test: registry to 3.3 V nets, rows, taps, fill and block report
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root block report.tcl]
source [file join $root block rows.tcl]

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

# ---- Tap spacing -----------------------------------------------------------
# Taps 960 wide: centres 480 and 36480 are exactly 36000 apart.
test tap-1 {taps at both ends, exactly the limit apart} {
    uxel::block::tap_faults 0 36960 {{0 960} {36000 36960}} 36000
} {}
test tap-2 {one unit over the limit fails} {
    uxel::block::tap_faults 0 36961 {{0 960} {36001 36961}} 36000
} {{taps at 480.0 and 36481.0 are 36001.0 apart}}
test tap-3 {no tap at the start} {
    uxel::block::tap_faults 0 20000 {{480 1440} {19040 20000}} 36000
} {{no tap at the start (0)}}
test tap-4 {no tap at the end} {
    uxel::block::tap_faults 0 20000 {{0 960} {10000 10960}} 36000
} {{no tap at the end (20000)}}
test tap-5 {taps in either order give the same faults} {
    list [uxel::block::tap_faults 0 80000 {{0 960} {40000 40960} {79040 80000}} 36000] \
         [uxel::block::tap_faults 0 80000 {{79040 80000} {40000 40960} {0 960}} 36000]
} {{{taps at 480.0 and 40480.0 are 40000.0 apart} {taps at 40480.0 and 79520.0 are 39040.0 apart}} {{taps at 480.0 and 40480.0 are 40000.0 apart} {taps at 40480.0 and 79520.0 are 39040.0 apart}}}
test tap-6 {a row with no tap} {
    uxel::block::tap_faults 0 20000 {} 36000
} {{no tap in the row}}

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
port din[0] INPUT SIGNAL
port din[1] INPUT SIGNAL
supply VDDH POWER 8 Metal3 TopMetal1
wires none
}
proc sheet {} {
    set db [uxel::blockreport::parse_figures $::db_text $uxel::blockreport::db_keys t]
    set timing [dict create]
    foreach corner {typ slow} {
        dict set timing $corner [dict merge \
            [uxel::blockreport::parse_figures $::sta_text $uxel::blockreport::sta_keys t] {libs {a.lib b.lib}}]
    }
    uxel::blockreport::build $db {1828.8 77} $timing [uxel::blockreport::parse_run $::run_text] results
}
test sheet-1 {sections 1 to 7 in order, the first line says generated} {
    set text [sheet]
    list [string match "<!-- Generated by*" $text] [regexp -all -inline -line {^## [0-9]+} $text]
} {1 {{## 1} {## 2} {## 3} {## 4} {## 5} {## 6} {## 7}}}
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
    regexp -line {^\| uxel_filldh \| fill \| 0 \|$} [sheet]
} 1
test sheet-4 {utilisation is cell area over core area} {
    regexp -line {^\| utilisation \| 41.7 % \|$} [sheet]
} 1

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

cleanupTests
