# ============================================================================
# density_kit.tcl: the kit-only twin keeps its lane cells
# ============================================================================

# The uxel block keeps its shifters and 3.3 V nets through dont_touch, so the
# twin holds its buffers the same way. Its isolation stand-in stays free, as
# uxel_isoand_x1 is: global placement buffers the enable net before its loads.
set block [ord::get_db_block]
set held 0
foreach inst [$block getInsts] {
    if {[regexp {^lane[0-9]+_(up|down)$} [$inst getName]]} {
        set_dont_touch [get_cells [$inst getName]]
        incr held
    }
}
foreach net [$block getNets] {
    if {[regexp {^lane[0-9]+_high$} [$net getName]]} {
        set_dont_touch [get_nets [$net getName]]
    }
}
if {$held == 0} { error "density_kit.tcl: no lane cell in the kit-only twin" }
puts "uxel: dont_touch on $held lane cells of the kit-only twin"
