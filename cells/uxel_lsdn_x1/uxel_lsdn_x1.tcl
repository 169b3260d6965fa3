# ============================================================================
# uxel_lsdn_x1.tcl: 3.3 V to 1.2 V down-shifter, OUT = IN
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
    # 9 sites, two K edges. No VDDH pin: IN swings to VDDH but reaches only
    # thick-oxide gates.
    set W [expr {9 * $uxel::t::site_w}]
    uxel::cell_begin uxel_lsdn_x1 $W K K
    lassign $uxel::t::nw_band nwlo nwhi

    # ---- Wells and ties ------------------------------------------------------

    # band with a notch 1.75 .. 1.95 over MHN (x 1.425 .. 3.795), NW.d1 0.62 around it
    uxel::rect nwell -$uxel::t::nw_overhang $nwlo 1.425 $nwhi
    uxel::rect nwell 1.425 1.95 3.795 $nwhi
    uxel::rect nwell 3.795 $nwlo [expr {$W + $uxel::t::nw_overhang}] $nwhi

    # P+ under both VSS rails; N+ under VDD, broken round the INB jumper and MHP
    uxel::rail_tie VSS [list [list 0 $W lv]]
    uxel::rail_tie VDD [list [list 0 1.40 lv] [list 3.68 $W lv]]

    # ---- Devices -------------------------------------------------------------

    # lv output inverter (MLN, MLP) in one column by the left edge, gates joined
    # by GatPoly
    uxel::dev MLN sg13_lv_nmos 0.5  0.13 1.055 0.73  -gate none
    uxel::dev MLP sg13_lv_pmos 0.75 0.13 1.055 2.635 -gate bottom
    uxel::rect poly 0.99 0.98 1.12 1.96

    # hv input inverter on VDD, tripping near 0.6 V: MHN on the substrate in the
    # band's notch, MHP turned, two fingers, its shared source on the VDD rail
    uxel::dev MHN sg13_hv_nmos 0.6 0.45 2.61 1.00 -gate none
    uxel::dev MHP sg13_hv_pmos 0.9 0.45 2.61 3.78 -nf 2 -rot 90 -gate none

    # ---- IN ------------------------------------------------------------------

    # GatPoly from MHN's gate over to x 3.285 .. 3.435, up to both MHP gates
    uxel::rect poly 2.385 1.40 3.435 1.60
    uxel::rect poly 3.285 1.40 3.435 4.42
    foreach {g} {0 1} {
        lassign [uxel::gate MHP $g top] gx gy
        uxel::rect poly 3.035 [expr {$gy - 0.225}] 3.435 [expr {$gy + 0.225}]
    }

    # GatPoly contact under the pin
    uxel::rect poly 3.21 2.15 3.51 2.45
    uxel::rect pc   3.28 2.22 3.44 2.38

    # ---- Supplies ------------------------------------------------------------

    uxel::rect metal1 1.18  0.0  1.44  0.55    ;# MLN source to VSS
    uxel::rect metal1 2.895 0.0  3.155 0.77    ;# MHN source to VSS
    uxel::rect metal1 1.18  2.90 1.44  3.78    ;# MLP source to VDD

    # ---- OUT and INB ---------------------------------------------------------

    # OUT: MLN's and MLP's left diffusions to the pin by the left edge
    uxel::rect metal1 0.15 0.65 0.80 0.91
    uxel::rect metal1 0.15 2.55 0.80 2.71
    uxel::rect metal1 0.15 1.78 0.40 2.90

    # INB: MHN's drain, MHP's lower drain, MLN and MLP's gate
    uxel::rect metal1 2.115 0.77 2.275 3.08
    uxel::rect metal1 0.85  1.96 2.275 2.12

    # MHP's upper drain reaches INB through a GatPoly jumper beside MHP, where
    # the VDD tie is broken; Metal2 may not cross the rail band
    uxel::jumper 1.63 2.04 4.61
    uxel::rect metal1 1.50 4.53 2.30 4.69

    # ---- Pins ----------------------------------------------------------------

    # Each signal pin holds a Via1 on a track crossing, enclosed 0.05 on two
    # opposite sides: OUT at (0.48, 1.26), IN at (3.36, 2.52). OUT is 0.475 wide
    # only below y = 1.78, to keep 0.18 from INB's Metal1 at y 1.96.
    uxel::pin OUT metal1 0.15 0.65 0.625 1.78 output signal
    uxel::pin IN  metal1 3.19 2.10 3.56  2.80 input  signal
    uxel::report_devices
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {IN OUT VDD VSS}
}
