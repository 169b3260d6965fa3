# ============================================================================
# make_tracks.tcl: routing tracks of the block, aligned with the rows
# ============================================================================

# ---- Pitches -----------------------------------------------------------------
# The tech LEF's pitches in the preferred direction (Metal1, Metal3, Metal5
# horizontal at 0.42, Metal2 and Metal4 vertical at 0.48), and the same pair
# across it, so that every layer shares one 0.48 x 0.42 grid. The pin check
# (tcl/uxel/pins.tcl) reads this table.
set uxel_track_pitch {
    Metal1    0.48  0.42
    Metal2    0.48  0.42
    Metal3    0.48  0.42
    Metal4    0.48  0.42
    Metal5    0.48  0.42
}

# ---- Row-aligned tracks ------------------------------------------------------
# make_tracks counts its offsets from the die's lower-left corner, so each offset
# is the first row's origin less the die corner, modulo the pitch. A row whose
# origin or site falls off the grid would put a cell's pins off their tracks in
# some placements: the floorplan stops there.
apply {{pitches} {
    set block [ord::get_db_block]
    if {$block eq "NULL" || $block eq ""} { error "make_tracks.tcl: no block loaded" }
    set dbu  [$block getDbUnitsPerMicron]
    set die  [$block getDieArea]
    set rows [$block getRows]
    if {[llength $rows] == 0} { error "make_tracks.tcl: the floorplan has no rows" }

    # First row
    set first ""
    foreach row $rows {
        lassign [$row getOrigin] x y
        if {$first eq "" || $y < [lindex $first 1] || ($y == [lindex $first 1] && $x < [lindex $first 0])} {
            set first [list $x $y]
        }
    }
    lassign $first x0 y0

    foreach {layer x_pitch y_pitch} $pitches {
        set px [expr {round($x_pitch * $dbu)}]
        set py [expr {round($y_pitch * $dbu)}]
        set x_offset [expr {($x0 - [$die xMin]) % $px}]
        set y_offset [expr {($y0 - [$die yMin]) % $py}]

        # Every row and site on the grid
        foreach row $rows {
            lassign [$row getOrigin] x y
            set site [$row getSite]
            if {($x - $x0) % $px != 0 || ($y - $y0) % $py != 0} {
                error "make_tracks.tcl: row [$row getName] origin ($x, $y) dbu is off the $layer grid"
            }
            if {[$row getSpacing] % $px != 0 || [$site getHeight] % $py != 0} {
                error "make_tracks.tcl: row [$row getName] (site [$site getName]) steps off the $layer grid"
            }
        }

        make_tracks $layer \
            -x_offset [expr {double($x_offset) / $dbu}] -x_pitch $x_pitch \
            -y_offset [expr {double($y_offset) / $dbu}] -y_pitch $y_pitch
    }
}} $uxel_track_pitch

# ---- Top metals --------------------------------------------------------------
# As the platform's make_tracks.tcl has them; the power grid sets their use.
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
