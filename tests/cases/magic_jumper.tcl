# ============================================================================
# magic_jumper.tcl: a net across the VDD rail by a GatPoly jumper
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel
uxel::run {
    set w [expr {4 * $uxel::t::site_w}]
    uxel::cell_begin t_jumper $w K K
    uxel::vdd_band -$uxel::t::nw_overhang [expr {$w + $uxel::t::nw_overhang}]
    uxel::rail_tie VSS [list [list 0 $w lv]]

    # tie broken round the strip (x 0.86 .. 1.06, Gat.d 0.07)
    uxel::rail_tie VDD [list [list 0 0.67 lv] [list 1.25 $w lv]]
    uxel::jumper 0.96 3.30 4.26

    uxel::rect metal1 0.83 2.50 1.09 3.38
    uxel::rect metal1 0.83 4.18 1.09 5.00
    uxel::pin A metal1 0.83 2.50 1.09 2.90 input  signal
    uxel::pin Y metal1 0.83 4.60 1.09 5.00 output signal
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {A Y VDD VSS}
}
