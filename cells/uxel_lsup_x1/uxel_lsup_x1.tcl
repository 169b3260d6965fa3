# uxel_lsup_x1: 1.2 V to 3.3 V up-shifter, OUT = IN. 18 sites (8.64 um), K edge
# on the left (VDD NWell band), H edge on the right.
#
# Circuit (cdl/uxel_lsup_x1.cdl): IN -> J0 -> Y1 -> I1 -> X2 (lv inverters on VDD).
# MNB (gate Y1) pulls B low while IN = 0, MNA (gate X2) pulls A low while IN = 1;
# MPA (gate B) and MPB (gate A) are the cross-coupled latch on VDDH; the output
# inverter MON/MOP is driven from A, so OUT = IN.
#
# Floor plan (um, y up):
#   bottom row, y 0 .. 3.78: I1 in the band's lower half (MI1N under it); hv NMOS
#     MNA, MNB, MON side by side on the substrate, gates contacted on top; X2 and Y1
#     run on Metal1 at y 2.42 and 2.92 to their gates;
#   top row, y 3.78 .. 7.56: J0 in the band's upper half (MJ0N above it); the VDDH
#     NWell island with MPB and MOP in one row (gates joined by GatPoly), MPA and the
#     VDDH tie in a second row, all turned so that the gates run in x.
#   Metal2 carries Y1 over the VDD rail, and A, B and OUT from the island down to
#     the NMOS; Metal3 is the VDDH stripe at y = 5.04.
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
    set W [expr {18 * $uxel::t::site_w}]
    uxel::cell_begin uxel_lsup_x1 $W K H
    set m1 0.16    ;# Metal1 wire width (M1.a)
    set m2 0.20    ;# Metal2 wire width (M2.a)

    # ---- wells
    set xb 1.68                       ;# VDD band end: lv P Activ (x <= 1.37) + NW.c 0.31
    uxel::vdd_band -$uxel::t::nw_overhang $xb
    set isl {3.48 3.52 6.60 7.17}     ;# VDDH island: x >= xb + 1.80 (NW.b1), <= W - 2.04 (R8)
    uxel::check_edges island $isl $W {left K right H}
    uxel::rect nwell {*}$isl

    # ---- rail ties: P+ under both VSS rails, full width; N+ under VDD over the band
    uxel::rail_tie VSS [list [list 0 $W lv]]
    uxel::rail_tie VDD [list [list 0 [expr {$xb - $uxel::t::nw_enc_tie}] lv]]

    # ---- lv devices (L 0.13). Gate regions keep 0.30 from the rail ties' pSD and the
    # PMOS pSD stays inside the kit's bands (pSD.j, pSD.b).
    uxel::dev MI1N sg13_lv_nmos 0.8 0.13 0.965 0.88 -gate none
    uxel::dev MI1P sg13_lv_pmos 1.2 0.13 0.965 2.70 -gate bottom
    uxel::dev MJ0P sg13_lv_pmos 0.75 0.13 0.965 4.635 -gate top
    uxel::dev MJ0N sg13_lv_nmos 0.5 0.13 0.965 6.37 -gate none
    # GatPoly from each NMOS gate to its PMOS's contacted gate
    uxel::rect poly 0.90 1.28 1.03 1.80
    uxel::rect poly 0.90 5.30 1.03 6.12

    # ---- hv NMOS (L 0.45), gates contacted on top
    uxel::dev MNA sg13_hv_nmos 1.5 0.45 3.28 1.45 -nf 2 -gate top
    uxel::dev MNB sg13_hv_nmos 2.0 0.45 5.035 1.70 -gate top
    uxel::dev MON sg13_hv_nmos 0.6 0.45 6.375 1.00 -gate top

    # ---- hv PMOS, turned: L = 0.40 um, the kit's minimum for sg13_hv_pmos, with the
    # reason that two rows of them fit in the island above the VDD rail only so.
    # Row 1: MOP (gate contact on the left, net A) and MPB (no contact: its GatPoly
    # joins MOP's). Row 2: MPA (gate contact on the right, net B) and the VDDH tie.
    set why "two rows of turned PMOS fit in the VDDH island above the VDD rail"
    uxel::dev MOP sg13_hv_pmos 0.8 0.40 4.50 4.71 -rot 90 -gate top -reason $why
    uxel::dev MPB sg13_hv_pmos 0.15 0.40 5.825 4.74 -rot 90 -gate none -reason $why
    uxel::dev MPA sg13_hv_pmos 0.3 0.40 4.35 6.00 -rot 90 -gate bottom -reason $why
    uxel::rect poly 5.00 4.54 5.60 4.91
    uxel::rect hvnsd 5.30 5.90 5.98 6.50
    uxel::rect hvnsc 5.56 6.04 5.72 6.36

    # ---- supplies
    # VSS: NMOS sources down to the bottom rail, MJ0N's up to the top rail
    foreach {x y} {0.71 0.55 3.28 0.77 4.62 0.77 5.96 0.77} {
        uxel::rect metal1 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] $y
    }
    uxel::rect metal1 0.58 6.55 0.84 7.56
    # VDD: PMOS sources to the middle rail
    uxel::rect metal1 0.58 3.2 0.84 3.78
    uxel::rect metal1 0.58 3.78 0.84 4.40
    # VDDH: row-1 sources and the tie on Metal1, a via stack to the stripe;
    # MPA's source by its own via stack and Metal3.
    uxel::rect metal1 4.17 4.97 5.97 5.27
    uxel::rect metal1 5.70 5.27 5.96 5.90
    uxel::rect metal1 5.30 5.90 5.98 6.50
    uxel::via_up 5.20 5.10 metal3
    uxel::rect metal1 3.755 6.26 4.43 6.52
    uxel::via_up 3.90 6.39 metal3
    uxel::rect metal3 3.755 5.04 4.045 6.39
    uxel::vddh_stripe

    # ---- IN: J0's gate contact, out to the pin on the left
    uxel::rect metal1 0.15 5.15 1.17 5.31
    # ---- Y1: J0's drains, Metal2 down to I1's gate and MNB's gate
    uxel::rect metal1 1.22 4.52 1.98 4.68
    uxel::rect metal1 1.22 6.32 1.98 6.48
    uxel::rect metal1 1.82 4.52 1.98 6.48
    uxel::via via1 1.90 4.75
    uxel::rect metal2 1.755 1.815 2.045 4.75
    uxel::via via1 0.965 1.815
    uxel::rect metal1 0.76 1.67 1.17 1.96
    uxel::rect metal2 0.965 1.67 1.90 1.96
    uxel::via via1 1.90 2.92
    uxel::rect metal1 1.90 2.84 5.24 3.00
    # ---- X2: I1's drains to MNA's gates
    uxel::rect metal1 1.22 0.80 1.69 0.96
    uxel::rect metal1 1.53 0.80 1.69 2.50
    uxel::rect metal1 1.09 2.34 3.90 2.50
    # ---- A: MOP's gate contact and MPA's drain; Metal2 down to MNA's drains
    # and on at y = 1.0 to MON's gate (MPB's gate is on MOP's GatPoly)
    uxel::rect metal1 3.80 4.505 3.96 5.69
    uxel::rect metal1 3.80 5.53 4.43 5.69
    uxel::via via1 3.70 5.10
    uxel::rect metal2 3.555 1.00 3.845 5.10
    uxel::via via1 2.45 1.00
    uxel::via via1 4.11 1.00
    uxel::rect metal2 2.45 0.855 6.52 1.145
    uxel::rect metal2 6.23 0.855 6.52 1.585
    uxel::via via1 6.375 1.585
    # ---- B: MPA's gate contact, MPB's drain; Metal2 down to MNB's drain
    uxel::via via1 4.80 6.00
    uxel::rect metal2 4.80 5.855 6.49 6.145
    uxel::rect metal2 6.20 2.055 6.49 6.145
    uxel::via via1 5.825 4.36
    uxel::rect metal1 5.68 4.215 5.97 4.545
    uxel::rect metal2 5.825 4.215 6.49 4.505
    uxel::rect metal2 5.305 2.055 6.49 2.345
    uxel::via via1 5.45 2.20
    # ---- OUT: MOP's drain by Metal2 to a Metal1 run at y = 3.26 (M1.e: 0.22 from
    # the VDD rail), MON's drain, and the pin on the right
    uxel::rect metal1 4.455 4.19 4.745 4.545
    uxel::via via1 4.60 4.40
    uxel::rect metal2 4.455 3.09 4.745 4.40
    uxel::rect metal2 4.455 3.09 5.845 3.38
    uxel::via via1 5.70 3.235
    uxel::rect metal1 5.70 3.18 7.45 3.34
    uxel::rect metal1 6.79 0.92 7.45 1.08

    # ---- pins
    uxel::pin IN metal1 0.15 4.90 0.40 5.70 input signal
    uxel::pin OUT metal1 7.15 0.60 7.45 3.34 output signal
    uxel::pin VDDH metal3 0 [expr {$uxel::t::vddh_y - $uxel::t::vddh_w / 2}] $W \
        [expr {$uxel::t::vddh_y + $uxel::t::vddh_w / 2}] inout power 1
    uxel::report_devices
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {IN OUT VDD VDDH VSS}
}
