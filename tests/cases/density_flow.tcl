# ============================================================================
# density_flow.tcl: stand-in for the flow to detailed placement
# ============================================================================

# tclsh density_flow.tcl LIMIT ERROR_AT WORK_HOME=DIR CORE_UTILIZATION=N place
# Up to LIMIT the block places, at a final utilisation 3 points above the
# setting; above it detailed placement fails (DPL-0036). At ERROR_AT global
# placement stops, and at silent the flow ends with no database and no error.
# With noarea a placed run's log holds no design area line, with garbled one
# that OpenROAD would not write.
lassign $argv limit error_at
set work ""
set percent ""
foreach arg [lrange $argv 2 end] {
    regexp {^WORK_HOME=(.*)$} $arg -> work
    regexp {^CORE_UTILIZATION=(.*)$} $arg -> percent
}
if {$work eq "" || $percent eq "" || [lindex $argv end] ne "place"} {
    puts stderr "density_flow.tcl: no WORK_HOME, CORE_UTILIZATION or place target"
    exit 2
}
set logs    [file join $work logs ihp-sg13g2 uxel_block base]
set results [file join $work results ihp-sg13g2 uxel_block base]
file mkdir $logs $results

proc write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

puts "stand-in flow at $percent %"
if {$percent == $error_at} {
    write [file join $logs 3_3_place_gp.log] {[ERROR GPL-0307] RePlAce divergence detected.}
    puts stderr {Error: global_place.tcl, 67 GPL-0307}
    exit 1
}
if {$error_at eq "silent"} { exit 0 }
if {$percent <= $limit} {
    set final [expr {$percent + 3}]
    set area [expr {$final * 152}]
    set report [join [list "\[INFO FLW-0012\] Placement violations ." \
        "Report metrics stage 3, detailed place..." "" [string repeat = 74] \
        "detailed place report_design_area" [string repeat - 74]] \n]
    switch -- $error_at {
        noarea  { }
        garbled { append report "\nDesign area $area um^2 $final.0% utilization." }
        default { append report "\nDesign area $area um^2 $final% utilization." }
    }
    write [file join $logs 3_5_place_dp.log] $report
    write [file join $results 3_place.odb] "placed"
    exit 0
}
write [file join $logs 3_5_place_dp.log] {[ERROR DPL-0036] Detailed placement failed.}
exit 1
