# ============================================================================
# uxel_isoand_x1.tcl: isolation AND, Y = A & !ISO
# ============================================================================
lappend auto_path [file join $::env(UXEL_ROOT) tcl]
package require uxel

uxel::run {
    # 6 sites, two K edges, lv devices on VDD only
    set W [expr {6 * $uxel::t::site_w}]
    uxel::cell_begin uxel_isoand_x1 $W K K
    uxel::vdd_band -$uxel::t::nw_overhang [expr {$W + $uxel::t::nw_overhang}]
    uxel::rail_tie VSS [list [list 0 $W lv]]

    # The VDD tie stops 0.07 short of the two jumpers at x = 0.44 and 2.42. No
    # stub is left beyond them: one of under 0.41 um would miss Act.d.
    uxel::rail_tie VDD [list [list 0.61 2.25 lv]]

    # ---- Devices -------------------------------------------------------------

    # Y = NOR(AN, ISO) in the bottom half: MN12 the two parallel NMOS as one
    # two-finger device (gate 0 AN, gate 1 ISO; Y in the middle, VSS at the ends),
    # MP12 the two series PMOS turned (gate 0 AN next to Y at the bottom, gate 1 ISO
    # next to VDD at the top, series node PM between). A turned 1.04 um PMOS keeps
    # its gates pgate_edge (0.77) from both side edges only in 6 sites.
    uxel::dev MN12 sg13_lv_nmos 0.74 0.13 1.44 0.85 -nf 2 -gate none
    uxel::dev MP12 sg13_lv_pmos 1.04 0.13 1.44 2.76 -nf 2 -rot 90 -gate none

    # AN = !A in the top half: MPA in the band, MNA above it, gate contacts facing
    uxel::dev MPA sg13_lv_pmos 0.8 0.13 1.44 4.66 -gate top
    uxel::dev MNA sg13_lv_nmos 0.5 0.13 1.44 6.37 -gate bottom

    # ---- Gate contacts -------------------------------------------------------

    # MN12 above each gate
    lassign [uxel::gate MN12 0 top] g0x -
    lassign [uxel::gate MN12 1 top] g1x -
    foreach gx [list $g0x $g1x] {
        uxel::rect poly [expr {$gx - 0.065}] 1.20 [expr {$gx + 0.065}] 1.44
        uxel::polycont $gx 1.44 h
    }

    # AN and ISO cross the VDD rail in GatPoly. MP12 gate 0 runs out left into
    # the AN jumper, gate 1 out right into the ISO jumper. The AN jumper keeps
    # 0.20 from the left end of gate 1 (Gat.b 0.18).
    lassign [uxel::gate MP12 0 top] - p0y
    lassign [uxel::gate MP12 1 top] - p1y
    uxel::rect poly 0.44 [expr {$p0y - 0.065}] 0.92 [expr {$p0y + 0.065}]
    uxel::jumper 0.44 $p0y 4.30
    uxel::rect poly 1.96 [expr {$p1y - 0.065}] 2.42 [expr {$p1y + 0.065}]
    uxel::jumper 2.42 $p1y 4.40

    # ---- Supplies ------------------------------------------------------------

    foreach x {0.93 1.95} { uxel::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.60 }
    uxel::rect metal1 0.99  3.14 1.89  3.78        ;# MP12's source to VDD
    uxel::rect metal1 1.565 3.78 1.825 4.60        ;# MPA's source to VDD
    uxel::rect metal1 1.565 6.50 1.825 7.56        ;# MNA's source to VSS

    # ---- Nets ----------------------------------------------------------------

    # The A and ISO pins are joined to their nets by links of their own, which
    # the A/ISO fault (tests/faults/isoand_a_iso_swap.patch) cuts.

    # Y: MN12's middle diffusion, MP12's bottom one, by Metal2
    uxel::rect metal1 1.31 0.55 1.57 1.15
    uxel::via via1 1.44 0.85
    uxel::via via1 1.44 2.25
    uxel::rect metal2 1.34 0.85 1.54 2.25

    # AN below the rail: the jumper down to MN12 gate 0
    uxel::rect metal1 0.31 1.36 0.57 2.585
    uxel::rect metal1 0.31 1.36 [expr {$g0x + 0.13}] 1.52

    # AN above the rail: the jumper, MPA's and MNA's drains
    uxel::rect metal1 0.31  4.22 0.57  6.46
    uxel::rect metal1 0.57  4.50 1.315 4.76
    uxel::rect metal1 0.57  6.19 1.315 6.46

    # ISO below the rail: the jumper down to MN12 gate 1
    uxel::rect metal1 2.29 1.36 2.55 3.095
    uxel::rect metal1 [expr {$g1x - 0.13}] 1.36 2.29 1.52

    # A: MPA's gate contact to MNA's, and the link right to the pin
    uxel::rect metal1 1.31 5.20 1.57  5.98
    uxel::rect metal1 1.57 5.82 2.255 5.98

    # ISO above the rail: the link up from the jumper to the pin
    uxel::rect metal1 2.30 4.48 2.50 4.895

    # ---- Pins ----------------------------------------------------------------

    # Each signal pin holds a Via1 on a track crossing, enclosed 0.05 on two
    # opposite sides: A at (2.40, 5.88), ISO at (2.40, 5.04), Y at (1.20, 2.10).
    # The A and ISO crossings keep their Via1 and Metal2 out of the VDD rail band.
    uxel::pin A   metal1 2.255 5.735 2.545 6.025 input  signal
    uxel::pin ISO metal1 2.255 4.895 2.545 5.185 input  signal
    uxel::pin Y   metal1 0.99  1.955 1.89  2.38  output signal
    uxel::report_devices
    uxel::rail_pins
    uxel::cell_end $::env(UXEL_BUILD) {A ISO Y VDD VSS}
}
