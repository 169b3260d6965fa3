# ============================================================================
# uxel_isoand_x1.tcl: isolation AND, Y = A & !ISO
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
    # 5 sites, two K edges, lv devices on VDD only
    set W [expr {5 * $uxel::t::site_w}]
    uxel::cell_begin uxel_isoand_x1 $W K K
    uxel::vdd_band -$uxel::t::nw_overhang [expr {$W + $uxel::t::nw_overhang}]
    uxel::rail_tie VSS [list [list 0 $W lv]]
    uxel::rail_tie VDD [list [list 0 $W lv]]

    # ---- Devices -------------------------------------------------------------

    # Y = NOR(AN, ISO) in the bottom row: MN12 the two parallel NMOS as one
    # two-finger device (gate 0 AN, gate 1 ISO; Y in the middle, VSS at the ends),
    # MP12 the two series PMOS turned (gate 0 AN next to Y at the bottom, gate 1 ISO
    # next to VDD at the top, series node PM between)
    uxel::dev MN12 sg13_lv_nmos 0.74 0.13 1.20 0.85 -nf 2 -gate none
    uxel::dev MP12 sg13_lv_pmos 1.04 0.13 1.20 2.76 -nf 2 -rot 90 -gate none

    # AN = !A in the top row: MPA turned in the band, MNA above it
    uxel::dev MPA sg13_lv_pmos 0.8 0.13 1.20 4.665 -rot 90 -gate none
    uxel::dev MNA sg13_lv_nmos 0.5 0.13 1.20 6.37  -gate bottom

    # ---- Gate contacts -------------------------------------------------------

    # Gates of two nets get GatPoly contacts of their own: the generator's pads
    # of adjacent fingers lie 0.10 apart. Turned PMOS keep their gates
    # pgate_edge (0.68) from the side edges.

    # MN12 above each gate
    lassign [uxel::gate MN12 0 top] g0x -
    lassign [uxel::gate MN12 1 top] g1x -
    foreach gx [list $g0x $g1x] {
        uxel::rect poly [expr {$gx - 0.065}] 1.20 [expr {$gx + 0.065}] 1.44
        uxel::polycont $gx 1.44 h
    }

    # MP12 gate 0 out to the left, gate 1 to the right
    lassign [uxel::gate MP12 0 top] - p0y
    lassign [uxel::gate MP12 1 top] - p1y
    uxel::rect poly 0.44 [expr {$p0y - 0.065}] 0.72 [expr {$p0y + 0.065}]
    uxel::polycont 0.44 $p0y v
    uxel::rect poly 1.68 [expr {$p1y - 0.065}] 1.96 [expr {$p1y + 0.065}]
    uxel::polycont 1.96 $p1y v

    # MPA out to the left
    lassign [uxel::gate MPA 0 top] - pay
    uxel::rect poly 0.49 [expr {$pay - 0.065}] 0.84 [expr {$pay + 0.065}]
    uxel::polycont 0.49 $pay v

    # ---- Supplies ------------------------------------------------------------

    foreach x {0.69 1.71} { uxel::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.60 }
    uxel::rect metal1 0.75  3.14  1.65  3.78       ;# MP12's source to VDD
    uxel::rect metal1 0.87  3.78  1.53  4.545      ;# MPA's source to VDD
    uxel::rect metal1 0.815 6.50  1.075 7.56       ;# MNA's source to VSS

    # ---- Nets ----------------------------------------------------------------

    # The A and ISO pins are joined to their nets by links of their own, which
    # the A/ISO fault (tests/faults/isoand_a_iso_swap.patch) cuts.

    # Y: MN12's middle diffusion, MP12's bottom one, by Metal2
    uxel::rect metal1 1.07 0.55 1.33 1.15
    uxel::via via1 1.20 0.85
    uxel::via via1 1.20 2.25
    uxel::rect metal2 1.10 0.85 1.30 2.25

    # ISO: the pin linked to MN12 gate 1 (below it) and MP12 gate 1 (above it)
    uxel::rect metal1 [expr {$g1x - 0.13}] 1.36 1.775 1.52
    uxel::rect metal1 1.85 2.70 2.10 2.885

    # AN: MPA's and MNA's drains; Metal2 down to MP12 gate 0 and MN12 gate 0
    uxel::rect metal1 0.87  4.785 2.045 5.045
    uxel::via via1 1.90 4.915
    uxel::rect metal1 1.755 4.77  2.045 6.46
    uxel::rect metal1 1.455 6.19  2.045 6.46
    uxel::rect metal2 1.80  3.45  2.00  4.915
    uxel::rect metal2 0.185 3.45  2.00  3.74
    uxel::rect metal2 0.185 3.05  0.475 3.74
    uxel::via via1 0.33 3.05
    uxel::rect metal1 0.25 1.36 0.41 3.05
    uxel::rect metal1 0.25 1.36 [expr {$g0x + 0.13}] 1.52
    uxel::rect metal1 0.25 [expr {$p0y - 0.13}] 0.52 [expr {$p0y + 0.13}]

    # A: the pin linked to MPA's gate contact (below it) and MNA's gate pad
    uxel::rect metal1 0.34 [expr {$pay - 0.13}] 0.59 5.30
    uxel::rect metal1 0.59 5.82 1.20 5.98

    # ---- Pins ----------------------------------------------------------------

    # Each signal pin holds a Via1 on a track crossing, enclosed 0.05 on two
    # opposite sides: A at (0.48, 5.46), ISO at (1.92, 1.68), Y at (0.96, 2.10).
    # ISO widens to x = 1.775 only below y = 1.80, so it keeps 0.18 from Y's pin,
    # which ends at x = 1.65 and y = 1.955 (0.20 diagonally).
    uxel::pin A   metal1 0.34  5.30  0.59 6.00 input  signal
    uxel::pin ISO metal1 1.775 1.36  2.10 1.80 input  signal
    uxel::rect    metal1 1.85  1.80  2.10 2.70
    uxel::pin Y   metal1 0.75  1.955 1.65 2.38 output signal
    uxel::report_devices
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {A ISO Y VDD VSS}
}
