# ============================================================================
# report_db.tcl: area, cells and wires of the routed block
# ============================================================================

# Run by report.tcl as openroad -no_init -exit, with UXEL_ODB (the routed
# database) and UXEL_FIGURES (the figures file to write).
foreach var {UXEL_ODB UXEL_FIGURES} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "report_db.tcl: $var is not set" }
}
source [file join [file dirname [file normalize [info script]]] vddh.tcl]

read_db $::env(UXEL_ODB)
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set um2   [expr {double($dbu) * $dbu}]
set out   [open $::env(UXEL_FIGURES) w]

# ---- Area ------------------------------------------------------------------
proc box_um2 {box um2} {
    return [expr {double([$box dx]) * [$box dy] / $um2}]
}
set die [$block getDieArea]
puts $out "die_width_um [expr {double([$die dx]) / $dbu}]"
puts $out "die_height_um [expr {double([$die dy]) / $dbu}]"
puts $out "die_um2 [box_um2 $die $um2]"
puts $out "core_um2 [box_um2 [$block getCoreArea] $um2]"
foreach row [$block getRows] {
    dict incr rows [[$row getSite] getName]
}
dict for {site n} $rows {
    puts $out "rows $site $n"
}

# ---- Cells -----------------------------------------------------------------
# Fill cells (the kit's CORE SPACER class and the registry's fill role) count
# towards neither the cell area nor the utilisation.
set fill_masters [uxel::registry::names fill]
set cell_area 0.0
set fill_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name   [$master getName]
    dict incr count $name
    set area [expr {double([$master getWidth]) * [$master getHeight] / $um2}]
    if {[$master getType] eq "CORE_SPACER" || $name in $fill_masters} {
        set fill_area [expr {$fill_area + $area}]
    } else {
        set cell_area [expr {$cell_area + $area}]
    }
}
puts $out "cell_um2 $cell_area"
puts $out "fill_um2 $fill_area"
dict for {name n} $count {
    puts $out "count $name $n"
}

# ---- Rail via stacks -------------------------------------------------------
# The grid drops a Metal1-to-TopMetal1 via stack wherever a rail meets a
# TopMetal1 strap, before placement: the uxel instances that one lands on.
set stacks {}
foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} { continue }
    foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
            if {![$wire isVia]} { continue }
            set via [$wire getBlockVia]
            if {$via eq "NULL"} { set via [$wire getTechVia] }
            if {[[$via getBottomLayer] getName] ne "Metal1"} { continue }
            lappend stacks [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]
        }
    }
}
set uxel_masters [uxel::registry::names]
set stacked [dict create]
foreach name $uxel_masters { dict set stacked $name 0 }
foreach inst [$block getInsts] {
    set name [[$inst getMaster] getName]
    if {$name ni $uxel_masters} { continue }
    set box [$inst getBBox]
    foreach stack $stacks {
        lassign $stack x1 y1 x2 y2
        if {$x1 < [$box xMax] && $x2 > [$box xMin] && $y1 < [$box yMax] && $y2 > [$box yMin]} {
            dict incr stacked $name
            break
        }
    }
}
dict for {name n} $stacked {
    puts $out "stacked $name $n"
}

# ---- Ports and supplies ----------------------------------------------------
foreach bterm [$block getBTerms] {
    puts $out "port [$bterm getName] [$bterm getIoType] [[$bterm getNet] getSigType]"
}
foreach net [$block getNets] {
    set type [$net getSigType]
    if {$type ni {POWER GROUND}} { continue }
    set layers {}
    foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
            if {![$wire isVia]} { lappend layers [[$wire getTechLayer] getName] }
        }
    }
    puts $out "supply [$net getName] $type [llength [$net getITerms]] [lsort -unique $layers]"
}

# ---- Wires -----------------------------------------------------------------
set wires [file rootname $::env(UXEL_FIGURES)].wires
report_wire_length -net * -detailed_route -file $wires
puts $out "wires $wires"
close $out
