# ============================================================================
# report_sta.tcl: slack through the shifters at one corner
# ============================================================================

# Run by report.tcl as sta -no_init -exit, with UXEL_LIBS, UXEL_NETLIST,
# UXEL_SDC, UXEL_SPEF, UXEL_SHIFTERS (masters) and UXEL_FIGURES.
foreach var {UXEL_LIBS UXEL_NETLIST UXEL_SDC UXEL_SPEF UXEL_SHIFTERS UXEL_FIGURES} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "report_sta.tcl: $var is not set" }
}

foreach lib $::env(UXEL_LIBS) {
    read_liberty $lib
}
read_verilog $::env(UXEL_NETLIST)
link_design uxel_block
read_sdc $::env(UXEL_SDC)
read_spef $::env(UXEL_SPEF)

# ---- Shifter pins ----------------------------------------------------------
set cells {}
foreach master $::env(UXEL_SHIFTERS) {
    set found [get_cells -quiet * -filter "ref_name == $master"]
    if {[llength $found] == 0} { error "report_sta.tcl: no instance of $master" }
    lappend cells {*}$found
}
set pins [get_pins -of_objects $cells]

# ---- Slack -----------------------------------------------------------------
set clocks [all_clocks]
if {[llength $clocks] != 1} { error "report_sta.tcl: [llength $clocks] clocks, not one" }
set out [open $::env(UXEL_FIGURES) w]
puts $out "shifters [llength $cells]"
puts $out "period [get_property [lindex $clocks 0] period]"
foreach {kind delay} {setup max hold min} {
    set path [find_timing_paths -path_delay $delay -through $pins]
    if {[llength $path] != 1} { error "report_sta.tcl: no $kind path through the shifters" }
    puts $out "${kind}_slack [get_property $path slack]"
    puts $out "${kind}_from [get_full_name [get_property $path startpoint]]"
    puts $out "${kind}_to [get_full_name [get_property $path endpoint]]"
    puts $out "${kind}_worst [worst_slack -$delay]"
}
close $out

# Full paths for the reader
report_checks -path_delay max -through $pins -fields {slew cap} -digits 3
report_checks -path_delay min -through $pins -fields {slew cap} -digits 3
