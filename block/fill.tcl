# ============================================================================
# fill.tcl: uxel_filldh in one-site gaps of uxel_dh rows
# ============================================================================

source [file join [file dirname [file normalize [info script]]] rows.tcl]

set block  [ord::get_db_block]
set master [[ord::get_db] findMaster uxel_filldh]
if {$master eq "NULL"} { error "fill.tcl: no LEF master uxel_filldh" }
set site   [$master getWidth]

# A gap free over the whole double row, one site wide, gets uxel_filldh.
# Kit fillers take every other gap, row by row, in the flow's filler step.
set count 0
foreach row [uxel::block::db_rows $block uxel_dh] {
    set box [$row getBBox]
    foreach x [uxel::block::one_site_gaps [$box xMin] [$box xMax] $site \
                   [uxel::block::db_row_intervals $block $row]] {
        set inst [odb::dbInst_create $block $master FILLDH_[incr count]]
        $inst setOrient [$row getOrient]
        $inst setLocation $x [$box yMin]
        $inst setPlacementStatus FIRM
    }
}

# Every row cell must appear in the block.
if {$count == 0} { error "fill.tcl: no one-site gap in any uxel_dh row, so uxel_filldh is unused" }
puts "uxel: $count uxel_filldh in one-site gaps"
