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

    # VDD band: lv P Activ (x <= 1.37) + NW.c 0.31
    set xb 1.68
    uxel::vdd_band -$uxel::t::nw_overhang $xb

    # VDDH island: x >= xb + 1.80 (NW.b1), x <= W - 2.04 (R8)
    set isl {3.48 3.52 6.60 7.17}
    uxel::check_edges island $isl $W {left K right H}
    uxel::rect nwell {*}$isl

    # rail ties, VDD over the band only
    uxel::rail_tie VSS [list [list 0 $W lv]]
    uxel::rail_tie VDD [list [list 0 [expr {$xb - $uxel::t::nw_enc_tie}] lv]]

    # ---- Input inverters (lv, VDD) -----------------------------------------------

    # IN -> J0 -> Y1 -> I1 -> X2. Gates keep 0.30 from the rail ties' pSD, and the
    # PMOS pSD stays inside the kit's bands (pSD.j, pSD.b).
    uxel::dev MI1N sg13_lv_nmos 0.8  0.13 0.965 0.88  -gate none
    uxel::dev MI1P sg13_lv_pmos 1.2  0.13 0.965 2.70  -gate bottom
    uxel::dev MJ0P sg13_lv_pmos 0.75 0.13 0.965 4.635 -gate top
    uxel::dev MJ0N sg13_lv_nmos 0.5  0.13 0.965 6.37  -gate none

    # NMOS gates to PMOS gate contacts
    uxel::rect poly 0.90 1.28 1.03 1.80
    uxel::rect poly 0.90 5.30 1.03 6.12

    # ---- Latch pull-downs and output NMOS (hv) -----------------------------------

    # MNA pulls A (gate X2), MNB pulls B (gate Y1)
    uxel::dev MNA sg13_hv_nmos 1.5 0.45 3.28  1.45 -nf 2 -gate top
    uxel::dev MNB sg13_hv_nmos 2.0 0.45 5.035 1.70 -gate top
    uxel::dev MON sg13_hv_nmos 0.6 0.45 6.375 1.00 -gate top

    # ---- Latch and output PMOS (hv, VDDH island) ---------------------------------

    # Turned, in two rows: MOP and MPB (gate on MOP's GatPoly), then MPA and the
    # VDDH tie. L = 0.40 um, the kit's minimum for sg13_hv_pmos, because only at
    # that length do the two rows fit in the island above the VDD rail.
    set why "two rows of turned PMOS fit in the VDDH island above the VDD rail"
    uxel::dev MOP sg13_hv_pmos 0.8  0.40 4.50  4.71 -rot 90 -gate top    -reason $why
    uxel::dev MPB sg13_hv_pmos 0.15 0.40 5.825 4.74 -rot 90 -gate none   -reason $why
    uxel::dev MPA sg13_hv_pmos 0.3  0.40 4.35  6.00 -rot 90 -gate bottom -reason $why
    uxel::rect poly  5.00 4.54 5.60 4.91
    uxel::rect hvnsd 5.30 5.90 5.98 6.50
    uxel::rect hvnsc 5.56 6.04 5.72 6.36

    # ---- Keepers (hv) ------------------------------------------------------------

    # The keepers make the latch a full CMOS latch on VDDH. With VDD off, MNA and
    # MNB are both off, and without keepers A floats to mid-rail and the output
    # stage conducts.
    # W = 0.30 um, the narrowest Activ without the generator's dogbone. A 0.15 um
    # dogbone gets ThickGateOx 1.50 um across from Magic, 0.50 um from the
    # island's (TGO.e 0.86); at 0.30 um it is 0.86 um across and 0.88 um away.
    # NW.d1 (0.62 to both wells) leaves Activ x 2.30 .. 2.86 here.
    uxel::dev MKA sg13_hv_nmos 0.3 0.45 2.52 4.85 -rot 90 -gate bottom
    uxel::dev MKB sg13_hv_nmos 0.3 0.45 2.52 6.25 -rot 90 -gate bottom

    # ---- Supplies ----------------------------------------------------------------

    # VSS: NMOS sources
    foreach {x y} {0.71 0.55 3.28 0.77 4.62 0.77 5.96 0.77} {
        uxel::rect metal1 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] $y
    }
    uxel::rect metal1 0.58 6.55 0.84 7.56

    # VSS: keepers, MKA's by Metal2 over MKB
    uxel::via via1 2.47 5.265
    uxel::rect metal1 2.325 5.12 2.615 5.44  ;# M1.d 0.09 um2
    uxel::via via1 2.47 6.665
    uxel::rect metal2 2.325 5.265 2.615 6.665
    uxel::rect metal1 2.44 6.665 2.60 7.34

    # VDD: PMOS sources
    uxel::rect metal1 0.58 3.2  0.84 3.78
    uxel::rect metal1 0.58 3.78 0.84 4.40

    # VDDH: PMOS sources and tie
    uxel::rect metal1 4.17 4.97 5.97 5.27
    uxel::rect metal1 5.70 5.27 5.96 5.90
    uxel::rect metal1 5.30 5.90 5.98 6.50
    uxel::rect metal1 4.27 6.36 5.98 6.52
    uxel::via_up 5.20 5.10 metal3
    uxel::vddh_stripe

    # ---- Signal routing ----------------------------------------------------------

    # IN
    uxel::rect metal1 0.15 5.15 1.17 5.31

    # Y1: Metal2 over the VDD rail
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

    # X2
    uxel::rect metal1 1.22 0.80 1.69 0.96
    uxel::rect metal1 1.53 0.80 1.69 2.50
    uxel::rect metal1 1.09 2.34 3.90 2.50

    # A: Metal1 in the island and to the keepers
    uxel::rect metal1 3.80 4.22 3.96 6.36
    uxel::rect metal1 3.80 5.53 4.43 5.69
    uxel::rect metal1 2.44 4.22 3.96 4.38
    uxel::rect metal1 2.82 6.20 3.96 6.36

    # A: Metal2 down to MNA and MON
    uxel::via via1 3.70 5.10
    uxel::rect metal2 3.555 1.00 3.845 5.10
    uxel::via via1 2.45 1.00
    uxel::via via1 4.11 1.00
    uxel::rect metal2 2.45 0.855 6.52 1.145
    uxel::rect metal2 6.23 0.855 6.52 1.585
    uxel::via via1 6.375 1.585

    # B: Metal2 down to MNB
    uxel::via via1 4.80 6.00
    uxel::rect metal2 4.80 5.855 6.49 6.145
    uxel::rect metal2 6.20 2.055 6.49 6.145
    uxel::via via1 5.825 4.36
    uxel::rect metal1 5.68 4.215 5.97 4.545
    uxel::rect metal2 5.825 4.215 6.49 4.505
    uxel::rect metal2 5.305 2.055 6.49 2.345
    uxel::via via1 5.45 2.20

    # B: Metal2 across to the keepers
    uxel::rect metal2 3.155 5.545 4.945 5.835
    uxel::rect metal2 4.655 5.545 4.945 6.145
    uxel::via via1 3.30 5.69
    uxel::rect metal1 2.44 5.705 3.30 5.865
    uxel::rect metal1 3.155 4.70 3.315 5.69
    uxel::rect metal1 2.82 4.70 3.315 4.86

    # OUT: Metal1 run 0.22 from the VDD rail (M1.e)
    uxel::rect metal1 4.455 4.19 4.745 4.545
    uxel::via via1 4.60 4.40
    uxel::rect metal2 4.455 3.09 4.745 4.40
    uxel::rect metal2 4.455 3.09 5.845 3.38
    uxel::via via1 5.70 3.235
    uxel::rect metal1 5.70 3.18 7.45 3.34
    uxel::rect metal1 6.79 0.92 7.45 1.08

    # ---- Pins --------------------------------------------------------------------

    # IN and OUT hold a Via1 cut on a track crossing (x = 0.48 i, y = 0.42 j) at
    # (0.48, 5.46) and (7.20, 1.26 .. 2.94), and at the half-site offset too
    # (x = 0.24 + 0.48 i).
    uxel::pin IN  metal1 0.14 5.12 0.62 5.72 input  signal
    uxel::pin OUT metal1 7.10 0.60 7.54 3.34 output signal
    uxel::pin VDDH metal3 0 [expr {$uxel::t::vddh_y - $uxel::t::vddh_w / 2}] $W \
        [expr {$uxel::t::vddh_y + $uxel::t::vddh_w / 2}] inout power 1
    uxel::report_devices
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {IN OUT VDD VDDH VSS}
}
