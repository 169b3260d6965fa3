# ============================================================================
# floorplan_post.tcl: dont_touch on the 3.3 V nets and shifters
# ============================================================================

source [file join [file dirname [file normalize [info script]]] vddh.tcl]

set block [ord::get_db_block]
set vddh_nets [uxel::block::vddh_nets [uxel::block::db_connections $block]]
set shifters  [uxel::block::db_shifters $block]
if {[llength $vddh_nets] == 0 || [llength $shifters] == 0} {
    error "floorplan_post.tcl: the block has no VDDH-level net or no shifter"
}

# ---- 3.3 V nets ------------------------------------------------------------
# The resizer put kit buffers on these nets under slew pressure even with
# is_level_shifter and dont_touch shifters; only dont_touch on the nets stops it.
# Ports are buffered by the flow, so none of these nets may reach one.
foreach name $vddh_nets {
    set net [$block findNet $name]
    if {[llength [$net getBTerms]] > 0} {
        error "floorplan_post.tcl: VDDH-level net $name reaches a block port"
    }
    set_dont_touch [get_nets $name]
}

# ---- Shifters --------------------------------------------------------------
foreach name $shifters {
    set_dont_touch [get_cells $name]
}

puts "uxel: dont_touch on [llength $vddh_nets] VDDH-level nets and [llength $shifters] shifters"
