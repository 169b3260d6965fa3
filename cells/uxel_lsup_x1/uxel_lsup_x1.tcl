# ============================================================================
# uxel_lsup_x1.tcl: layout of the 1.2 V to 3.3 V up-shifter
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
    # 18 sites, K edge left, H edge right
    set W [expr {18 * $uxel::t::site_w}]
    uxel::cell_begin uxel_lsup_x1 $W K H

    # ---- Wells and rail ties -----------------------------------------------------

    # VDD band: lv P Activ (x <= 1.46) + NW.c 0.31
    set xb 1.77
    uxel::vdd_band -$uxel::t::nw_overhang $xb

    # VDDH island: x >= xb + 1.80 (NW.b1), x <= W - 2.10 (R8, D2)
    set isl {3.57 3.52 6.54 7.17}
    uxel::check_edges island $isl $W {left K right H}
    uxel::rect nwell {*}$isl

    # rail ties, VDD over the band only, so that the jumpers cross the VDD rail
    # away from tie Activ
    uxel::rail_tie VSS [list [list 0 $W lv]]
    uxel::rail_tie VDD [list [list 0 [expr {$xb - $uxel::t::nw_enc_tie}] lv]]

    # ---- Input inverters (lv, VDD) -----------------------------------------------

    # IN -> J0 -> Y1 -> I1 -> X2. Gates keep 0.30 from the rail ties' pSD, and the
    # PMOS pSD stays inside the kit's bands (pSD.j, pSD.b).
    uxel::dev MI1N sg13_lv_nmos 0.8  0.13 1.055 0.88  -gate none
    uxel::dev MI1P sg13_lv_pmos 1.2  0.13 1.055 2.70  -gate bottom
    uxel::dev MJ0P sg13_lv_pmos 0.75 0.13 1.055 4.635 -gate top
    uxel::dev MJ0N sg13_lv_nmos 0.5  0.13 1.055 6.37  -gate none

    # NMOS gates to PMOS gate contacts
    uxel::rect poly 0.99 1.28 1.12 1.80
    uxel::rect poly 0.99 5.30 1.12 6.12

    # ---- Latch pull-downs and output NMOS (hv) -----------------------------------

    # MNA pulls A (gate X2), MNB pulls B (gate Y1, by GatPoly from the Y1 jumper)
    uxel::dev MNA sg13_hv_nmos 1.5 0.45 3.37  1.45 -nf 2 -gate top
    uxel::dev MNB sg13_hv_nmos 2.0 0.45 5.125 1.70 -gate none
    uxel::dev MON sg13_hv_nmos 0.6 0.45 6.465 1.00 -gate top

    # ---- Latch and output PMOS (hv, VDDH island) ---------------------------------

    # Turned, in two rows: MOP and MPB (gate on MOP's GatPoly), then MPA and the
    # VDDH tie. L = 0.40 um, the kit's minimum for sg13_hv_pmos, because only at
    # that length do the two rows fit in the island above the VDD rail. MOP and
    # MPB have their sources on the row's lower side, by the rail, and their
    # drains on the upper side.
    set why "two rows of turned PMOS fit in the VDDH island above the VDD rail"
    uxel::dev MOP sg13_hv_pmos 0.8  0.40 4.59 4.71 -rot 90 -gate none   -reason $why
    uxel::dev MPB sg13_hv_pmos 0.15 0.40 5.77 4.74 -rot 90 -gate none   -reason $why
    uxel::dev MPA sg13_hv_pmos 0.3  0.40 4.35 6.00 -rot 90 -gate bottom -reason $why
    uxel::rect poly  5.10 4.54 5.60 4.91
    uxel::rect hvnsd 5.30 6.20 5.92 6.55
    uxel::rect hvnsc 5.53 6.31 5.69 6.47
    uxel::rect metal1 5.48 6.31 5.74 6.52

    # ---- Keepers (hv) ------------------------------------------------------------

    # The keepers make the latch a full CMOS latch on VDDH. With VDD off, MNA and
    # MNB are both off, and without keepers A floats to mid-rail and the output
    # stage conducts.
    # W = 0.30 um, the narrowest Activ without the generator's dogbone. A 0.15 um
    # dogbone gets ThickGateOx 1.50 um across from Magic, 0.50 um from the
    # island's (TGO.e 0.86); at 0.30 um it is 0.86 um across.
    # NW.d1 (0.62 to both wells) leaves Activ x 2.39 .. 2.95 here.
    uxel::dev MKA sg13_hv_nmos 0.3 0.45 2.67 4.85 -rot 90 -gate bottom
    uxel::dev MKB sg13_hv_nmos 0.3 0.45 2.67 6.25 -rot 90 -gate bottom

    # ---- Supplies ----------------------------------------------------------------

    # VSS: NMOS sources
    foreach {x y} {0.80 0.55 3.37 0.77 4.71 0.77 6.05 0.77} {
        uxel::rect metal1 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] $y
    }
    uxel::rect metal1 0.67 6.55 0.93 7.56

    # VSS: keepers, MKA's by Metal2 over MKB
    uxel::via via1 2.62 5.265
    uxel::rect metal1 2.475 5.12 2.765 5.44  ;# M1.d 0.09 um2
    uxel::via via1 2.62 6.665
    uxel::rect metal2 2.475 5.265 2.765 6.665
    uxel::rect metal1 2.59 6.665 2.75 7.34

    # VDD: PMOS sources
    uxel::rect metal1 0.67 3.2  0.93 3.78
    uxel::rect metal1 0.67 3.78 0.93 4.40

    # VDDH: MOP and MPB sources, up to the stripe by their own stack
    uxel::rect metal1 4.26 4.22 5.85 4.45
    uxel::via via1 4.40 4.36
    uxel::rect metal2 4.255 4.36 4.545 5.04
    uxel::via via2 4.40 5.04

    # VDDH: MPA source and tie, down to the stripe right of OUT
    uxel::rect metal1 4.27 6.36 7.645 6.52
    uxel::via via1 7.50 6.44
    uxel::rect metal2 7.355 5.04 7.645 6.44
    uxel::via via2 7.50 5.04
    uxel::vddh_stripe

    # ---- Rail crossings ----------------------------------------------------------

    # Y1, A, B and OUT cross the VDD rail in GatPoly, because the block's via
    # stacks may take the rail's band in Metal2 (D1).
    uxel::jumper 2.00 2.87  4.60
    uxel::jumper 3.97 3.30  4.71
    uxel::jumper 6.38 3.235 4.33
    uxel::jumper 6.95 3.235 4.33

    # ---- Signal routing ----------------------------------------------------------

    # IN
    uxel::rect metal1 0.15 5.15 1.185 5.31

    # Y1: jumper from the J0 drains, GatPoly on to MNB's gate 0.07 above its
    # Activ, Metal2 to I1's gates
    uxel::rect metal1 1.31 4.52 2.07 4.68
    uxel::rect metal1 1.31 6.32 2.07 6.48
    uxel::rect metal1 1.91 4.52 2.07 6.48
    uxel::rect poly 2.00 2.77 5.00 2.97
    uxel::via via1 2.00 2.87
    uxel::rect metal1 1.80 2.725 2.20 3.015  ;# M1.d 0.09 um2
    uxel::rect metal2 1.855 1.815 2.145 2.87
    uxel::rect metal2 1.055 1.67 2.145 1.96
    uxel::via via1 1.055 1.815
    uxel::rect metal1 0.85 1.67 1.26 1.96

    # X2
    uxel::rect metal1 1.31 0.80 1.78 0.96
    uxel::rect metal1 1.62 0.80 1.78 2.50
    uxel::rect metal1 1.18 2.34 3.99 2.50

    # A: jumper into MOP's gate; Metal1 in the island and to the keepers
    uxel::rect metal1 3.89 4.22 4.05 6.36
    uxel::rect metal1 3.89 5.53 4.43 5.69
    uxel::rect metal1 2.59 4.22 4.05 4.38
    uxel::rect metal1 2.96 6.20 4.05 6.36

    # A: Metal2 down to MNA and MON
    uxel::via via1 3.97 3.235
    uxel::rect metal1 3.78 3.09 4.16 3.38
    uxel::rect metal2 3.825 1.00 4.115 3.235
    uxel::via via1 2.54 1.00
    uxel::via via1 4.20 1.00
    uxel::rect metal2 2.54 0.855 6.61 1.145
    uxel::rect metal2 6.32 0.855 6.61 1.585
    uxel::via via1 6.465 1.585

    # B: MPB drain to MPA's gate and to the jumper; Metal2 down to MNB
    uxel::rect metal1 5.69 5.03 5.85 6.08
    uxel::rect metal1 4.64 5.92 5.85 6.08
    uxel::rect metal1 5.69 5.09 6.46 5.25
    uxel::rect metal1 6.30 4.25 6.46 5.25
    uxel::via via1 6.38 3.235
    uxel::rect metal1 6.20 3.09 6.56 3.38
    uxel::rect metal2 6.235 2.20 6.525 3.235
    uxel::rect metal2 5.395 2.055 6.525 2.345
    uxel::via via1 5.54 2.20

    # B: Metal2 across to the keepers
    uxel::via via1 4.89 6.00
    uxel::rect metal2 3.305 5.545 5.035 5.835
    uxel::rect metal2 4.745 5.545 5.035 6.145
    uxel::via via1 3.45 5.69
    uxel::rect metal1 2.59 5.705 3.45 5.865
    uxel::rect metal1 3.305 4.70 3.465 5.69
    uxel::rect metal1 2.96 4.70 3.465 4.86

    # OUT: MOP drain by Metal2 over to the jumper
    uxel::via via1 4.91 5.10
    uxel::rect metal2 4.91 4.955 6.95 5.245
    uxel::via via1 6.95 5.10
    uxel::rect metal1 6.87 4.25 7.03 5.10
    uxel::rect metal1 6.82 3.155 7.63 3.34
    uxel::rect metal1 6.88 0.92 7.63 1.08

    # ---- Pins --------------------------------------------------------------------

    # IN and OUT hold a Via1 cut on a track crossing (x = 0.48 i, y = 0.42 j) at
    # (0.48, 5.46) and (7.68, 1.26 .. 2.94), and at the half-site offset too
    # (x = 0.24 + 0.48 i).
    uxel::pin IN  metal1 0.14 5.12 0.62 5.72 input  signal
    uxel::pin OUT metal1 7.19 0.60 7.85 3.34 output signal
    uxel::pin VDDH metal3 0 [expr {$uxel::t::vddh_y - $uxel::t::vddh_w / 2}] $W \
        [expr {$uxel::t::vddh_y + $uxel::t::vddh_w / 2}] inout power 1
    uxel::report_devices
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {IN OUT VDD VDDH VSS}
}
