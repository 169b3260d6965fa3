# ============================================================================
# check.test: input checks of the layout procedures
# ============================================================================
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require uxel

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# ---- Kit -------------------------------------------------------------------

# nokit stands for any other kit
test kit-1 {the template's kit passes} { uxel::check_kit ihp-sg13g2 } {}
test kit-2 {another kit stops the build, naming it} { fails {uxel::check_kit nokit} "*kit 'nokit'*" } ok
test kit-3 {an empty kit name stops the build} { fails {uxel::check_kit ""} "*kit ''*" } ok

# ---- Devices ---------------------------------------------------------------

test dev-1 {unknown device} { fails {uxel::check_device sg13_xx_nmos 1.0 0.45 1} "*unknown device 'sg13_xx_nmos'*" } ok
test dev-2 {hv L on the minimum} { uxel::check_device sg13_hv_nmos 1.0 0.45 1 } {}
test dev-3 {hv L just under the minimum} { fails {uxel::check_device sg13_hv_nmos 1.0 0.445 1} "*L 0.445 um of sg13_hv_nmos*0.45*" } ok
test dev-4 {lv L just under the minimum} { fails {uxel::check_device sg13_lv_pmos 1.0 0.125 1} "*L 0.125 um*0.13*" } ok
test dev-5 {lv L on the minimum} { uxel::check_device sg13_lv_nmos 0.15 0.13 1 } {}
test dev-6 {hv PMOS at 0.40 without a reason} { fails {uxel::check_device sg13_hv_pmos 1.0 0.40 1} "*L 0.40 um*0.45*" } ok
test dev-7 {hv PMOS at 0.40 with a written reason} { uxel::check_device sg13_hv_pmos 1.0 0.40 1 "shorter latch PMOS" } {}
test dev-8 {hv PMOS just under 0.40 even with a reason} { fails {uxel::check_device sg13_hv_pmos 1.0 0.395 1 "r"} "*L 0.395*0.4*" } ok
test dev-9 {hv NMOS takes no 0.40 with a reason} { fails {uxel::check_device sg13_hv_nmos 1.0 0.40 1 "r"} "*0.45*" } ok
test dev-10 {W off the 5 nm grid} { fails {uxel::check_device sg13_lv_nmos 0.152 0.13 1} "*W of sg13_lv_nmos 0.152 um is off the 0.005 um grid*" } ok
test dev-11 {W just under the minimum} { fails {uxel::check_device sg13_lv_nmos 0.145 0.13 1} "*W 0.145 um*0.15*" } ok
test dev-12 {garbled W} { fails {uxel::check_device sg13_lv_nmos 1,0 0.13 1} "*'1,0' is not a number*" } ok
test dev-13 {missing W} { fails {uxel::check_device sg13_lv_nmos "" 0.13 1} "*'' is not a number*" } ok
test dev-14 {fingers not a whole number} { fails {uxel::check_device sg13_lv_nmos 1.0 0.13 1.5} "*fingers '1.5'*" } ok
test dev-15 {too few arguments} { fails {uxel::check_device sg13_lv_nmos 1.0} "*wrong # args*" } ok

# ---- Grid and cell width ---------------------------------------------------

test grid-1 {on grid} { uxel::on_grid 8.165 } 1
test grid-2 {off grid} { uxel::on_grid 8.1625 } 0
test grid-3 {coordinate off grid names its value} { fails {uxel::check_coord "x of m1" 1.001} "*x of m1 1.001 um is off*" } ok
test width-1 {17 sites} { uxel::check_width 8.16 } {}
test width-2 {not a whole number of sites} { fails {uxel::check_width 8.165} "*cell width 8.165 um is no multiple of the 0.48 um site*" } ok
test width-3 {half a site} { fails {uxel::check_width 0.24} "*0.24 um is no multiple*" } ok
test width-4 {zero width} { fails {uxel::check_width 0} "*0 um is no multiple*" } ok
test width-5 {garbled width} { fails {uxel::check_width 8.16um} "*'8.16um' is not a number*" } ok

# ---- Side-edge keep-outs ---------------------------------------------------

set KH {left K right H}
set KK {left K right K}
test edge-1 {island 2.10 from the H edge} { uxel::check_edges island {3.0 1.75 6.54 5.81} 8.64 $KH } {}
test edge-2 {island 2.095 from the H edge} { fails {uxel::check_edges island {3.0 1.75 6.545 5.81} 8.64 $KH} "*island is 2.095 um from the right edge*2.1 um*" } ok
test edge-3 {island 2.095 from the K edge too} { fails {uxel::check_edges island {2.095 1.75 4.0 5.81} 8.64 $KH} "*2.095 um from the left edge*" } ok
test edge-4 {island reaching under the rail ties} { fails {uxel::check_edges island {3.0 0.385 6.0 5.81} 8.64 $KH} "*island y 0.385..5.81*" } ok
test edge-5 {hv N+ 0.92 from the H edge in the band} { uxel::check_edges nact_hv {6.0 1.5 7.72 2.5} 8.64 $KH } {}
test edge-6 {hv N+ 0.915 from the H edge in the band} { fails {uxel::check_edges nact_hv {6.0 1.5 7.725 2.5} 8.64 $KH} "*0.915 um from the right H edge*0.92*" } ok
test edge-7 {hv N+ near the H edge below the band's reach} { uxel::check_edges nact_hv {6.0 0.36 8.3 1.13} 8.64 $KH } {}
test edge-8 {hv N+ just into the band's reach} { fails {uxel::check_edges nact_hv {6.0 0.36 8.3 1.135} 8.64 $KH} "*y 0.36..1.135*" } ok
test edge-9 {lv N+ 0.605 from the H edge} { fails {uxel::check_edges nact_lv {6.0 2.0 8.035 3.0} 8.64 $KH} "*0.605 um*0.61*" } ok
test edge-10 {N+ by a K edge has no keep-out} { uxel::check_edges nact_hv {0.1 2.0 1.0 3.0} 8.64 $KH } {}
test edge-11 {P+ device Activ 0.645 from an edge} { fails {uxel::check_edges pact {0.645 2.0 1.5 3.0} 8.64 $KH} "*P+ device Activ is 0.645 um*0.65*" } ok
test edge-12 {unknown keep-out kind} { fails {uxel::check_edges nwell {0 0 1 1} 8.64 $KH} "*unknown keep-out kind 'nwell'*" } ok
test edge-13 {P+ device Activ 0.65 from an edge} { uxel::check_edges pact {0.65 2.0 1.5 3.0} 8.64 $KH } {}

# pSD grows 0.30 (lv) or 0.40 (hv) around a PMOS gate
test pgate-1 {lv PMOS gate 0.77 from the K edge} { uxel::check_edges pgate_lv {0.77 2.1 1.48 2.23} 2.40 $KK } {}
test pgate-2 {lv PMOS gate 0.765 from the K edge} { fails {uxel::check_edges pgate_lv {0.765 2.1 1.48 2.23} 2.40 $KK} "*PMOS gate (pgate_lv) is 0.765 um from the left edge*0.77*" } ok
test pgate-3 {hv PMOS gate 0.865 from the right edge} { fails {uxel::check_edges pgate_hv {1.0 2.1 1.535 2.55} 2.40 $KK} "*pgate_hv) is 0.865 um from the right edge*0.87*" } ok
test channel-1 {channel of a turned two-finger lv device} { lmap v [uxel::channel_rect 0.8 0.13 2 1.2 2.76 90] {uxel::fmt $v} } {0.8 2.44 1.6 3.08}
test channel-2 {channel of an upright hv device} { lmap v [uxel::channel_rect 1.0 0.45 1 2.0 1.5 0] {uxel::fmt $v} } {1.775 1 2.225 2}

# The pSD keep-outs follow psd_back
test psd-1 {P+ Activ and PMOS gate keep-outs are psd_back plus Magic's growth} {
    list [uxel::fmt [expr {$uxel::t::pact_edge - $uxel::t::psd_back}]] \
         [uxel::fmt [expr {[dict get $uxel::t::pgate_edge lv] - $uxel::t::psd_back}]] \
         [uxel::fmt [expr {[dict get $uxel::t::pgate_edge hv] - $uxel::t::psd_back}]]
} {0.18 0.3 0.4}

# Shapes near the side edges (edge_keep)
test keep-1 {Metal1 0.09 from the left edge} { uxel::check_rect_edges metal1 {0.09 1.0 0.5 1.2} 2.40 } {}
test keep-2 {Metal1 0.085 from the left edge} { fails {uxel::check_rect_edges metal1 {0.085 1.0 0.5 1.2} 2.40} "*metal1 at x 0.085..0.5 um is 0.085 um from the left edge; the template keeps 0.09*" } ok
test keep-3 {Metal2 0.10 from the right edge} { fails {uxel::check_rect_edges metal2 {1.0 1.0 2.30 1.2} 2.40} "*0.1 um from the right edge*0.105*" } ok
test keep-4 {a via area 0.105 from the right edge} { uxel::check_rect_edges via1 {2.005 1.0 2.295 1.29} 2.40 } {}
test keep-5 {NWell has no keep-out (the band crosses the edge)} { uxel::check_rect_edges nwell {-0.24 1.75 2.64 5.81} 2.40 } {}
test keep-6 {Metal3 0.105 from the left edge} { uxel::check_rect_edges metal3 {0.105 1.0 0.5 1.2} 2.40 } {}
test keep-7 {Metal3 0.10 from the right edge} { fails {uxel::check_rect_edges metal3 {1.0 1.0 2.30 1.2} 2.40} "*metal3 at x 1..2.3 um is 0.1 um from the right edge; the template keeps 0.105*" } ok
test keep-8 {a Via2 area 0.105 from the left edge} { uxel::check_rect_edges via2 {0.105 1.0 0.395 1.29} 2.40 } {}
test keep-9 {a Via2 area 0.10 from the left edge} { fails {uxel::check_rect_edges via2 {0.10 1.0 0.39 1.29} 2.40} "*via2 at x 0.1..0.39 um is 0.1 um from the left edge; the template keeps 0.105*" } ok

# ---- Rail band -------------------------------------------------------------

# Metal2 and vias 0.355 um, Metal3 0.31 um from each rail's centre line (D1)
test band-1 {Metal2 ending 0.355 below the VDD rail's centre} { uxel::check_rail_band metal2 {1.0 2.0 1.3 3.425} } {}
test band-2 {Metal2 ending 0.35 below the VDD rail's centre} {
    fails {uxel::check_rail_band metal2 {1.0 2.0 1.3 3.43}} "*metal2 at y 2..3.43 um reaches into the band of the VDD rail at y 3.78 (3.425..4.135 um)*"
} ok
test band-3 {Metal2 starting 0.355 above the VDD rail's centre} { uxel::check_rail_band metal2 {1.0 4.135 1.3 5.0} } {}
test band-4 {Metal2 starting 0.35 above the VDD rail's centre} { fails {uxel::check_rail_band metal2 {1.0 4.13 1.3 5.0}} "*band of the VDD rail*" } ok
test band-5 {Metal2 crossing the VDD rail} { fails {uxel::check_rail_band metal2 {6.2 2.345 6.49 4.215}} "*band of the VDD rail*" } ok
test band-6 {a Via1 area just into the bottom VSS rail's band} { fails {uxel::check_rail_band via1 {1.0 0.35 1.29 0.64}} "*via1*band of the VSS rail at y 0.0*" } ok
test band-7 {a Via1 area just clear of the bottom VSS rail's band} { uxel::check_rail_band via1 {1.0 0.355 1.29 0.645} } {}
test band-8 {Metal2 just into the top VSS rail's band} { fails {uxel::check_rail_band metal2 {1.0 6.0 1.3 7.21}} "*band of the VSS rail at y 7.56*" } ok
test band-9 {Metal2 just clear of the top VSS rail's band} { uxel::check_rail_band metal2 {1.0 6.0 1.3 7.205} } {}
test band-10 {Metal3 0.31 from the VDD rail's centre} { uxel::check_rail_band metal3 {0 4.09 2.0 4.53} } {}
test band-11 {Metal3 0.305 from the VDD rail's centre} { fails {uxel::check_rail_band metal3 {0 4.085 2.0 4.53}} "*metal3*band of the VDD rail*" } ok
test band-12 {a Via2 area in the band} { fails {uxel::check_rail_band via2 {1.0 3.6 1.29 3.89}} "*via2*" } ok
test band-13 {Metal1 and GatPoly are not kept out of the band} {
    list [uxel::check_rail_band metal1 {1.0 3.5 1.3 4.0}] [uxel::check_rail_band poly {1.0 3.2 1.2 4.4}]
} {{} {}}
test band-14 {the review's isoand Metal2 under the VDD rail} { fails {uxel::check_rail_band metal2 {0.185 3.45 2.0 3.74}} "*band of the VDD rail*" } ok
test band-15 {garbled rectangle} { catch {uxel::check_rail_band metal2 {1.0 x 1.3 2.0}} } 1

# ---- ThickGateOx as Magic grows it -----------------------------------------

proc shapes {grown} { lmap g $grown { list [lindex $g 0] [lmap v [lindex $g 1] {uxel::fmt $v}] } }

# lv Activ against grown shapes (R5)
set hv1 {N1 {3.0 0.4 4.0 1.1}}
test tgo-1 {lv Activ 0.54 from hv Activ} { llength [uxel::check_tgo [list $hv1] {{MN0 {1.0 0.4 2.46 1.1}}}] } 1
test tgo-2 {lv Activ 0.535 from hv Activ} { fails {uxel::check_tgo [list $hv1] {{MN0 {1.0 0.4 2.465 1.1}}}} "*lv Activ of MN0 is 0.265 um from ThickGateOx*" } ok
test tgo-3 {lv Activ in a bridged gap between two hv devices} {
    fails {uxel::check_tgo [list $hv1 {N2 {5.3 0.4 6.3 1.1}}] {{MX {4.54 0.5 4.76 1.0}}}} "*lv Activ of MX is 0 um*"
} ok
# Magic bridges a grown gap of exactly 0.86 (grow 0.43, shrink 0.43; tests/magic.test
# magic-13 reads it from Magic's GDS), so an lv Activ 0.27 from both shapes is inside.
test tgo-4 {grown shapes 0.86 apart are bridged, so the lv Activ between them fails} {
    fails {uxel::check_tgo [list $hv1 {N2 {5.4 0.4 6.4 1.1}}] {{MX {4.54 0.5 4.86 1.0}}}} "*lv Activ of MX is 0 um*around N1+N2*"
} ok
test tgo-5 {garbled rectangle} { catch {uxel::check_tgo {{N1 {3.0 x 4.0 1.1}}} {{M {0 0 1 1}}}} } 1
test tgo-6 {grown shapes 0.855 apart are bridged, so the lv Activ between them fails} {
    fails {uxel::check_tgo [list $hv1 {N2 {5.395 0.4 6.395 1.1}}] {{MX {4.54 0.5 4.855 1.0}}}} "*lv Activ of MX is 0 um*around N1+N2*"
} ok
test tgo-7 {grown shapes 0.865 apart are not bridged: the lv Activ between them is clear} {
    llength [uxel::check_tgo [list $hv1 {N2 {5.405 0.4 6.405 1.1}}] {{MX {4.54 0.5 4.865 1.0}}}]
} 2
test tgo-8 {the bridge is the two shapes' bounding box, named after both} {
    shapes [uxel::check_tgo [list $hv1 {N2 {5.395 0.4 6.395 2.1}}] {}]
} {{N1 {2.73 0.13 4.27 1.37}} {N2 {5.125 0.13 6.665 2.37}} {N1+N2 {2.73 0.13 6.665 2.37}}}
test tgo-9 {a shape under 0.86 wide grows to 0.86 about its centre (grow-min)} {
    shapes [uxel::check_tgo {{T {1.0 1.0 1.3 3.0}}} {}]
} {{T {0.72 0.73 1.58 3.27}}}

# Every grown shape against the side edges
test tgo-10 {grown shape 0.43 from the left edge} {
    llength [uxel::check_tgo_cell {{MH {0.70 1.0 1.83 2.0}}} {} 4.32 $KH]
} 1
test tgo-11 {grown shape 0.425 from the left edge} {
    fails {uxel::check_tgo_cell {{MH {0.695 1.0 1.825 2.0}}} {} 4.32 $KH} \
        "*ThickGateOx grown around MH is 0.425 um from the left edge; the template needs 0.43 um*"
} ok
test tgo-12 {grown shape 0.425 from the right edge} {
    fails {uxel::check_tgo_cell {{MH {2.0 1.0 3.625 2.0}}} {} 4.32 $KH} "*around MH is 0.425 um from the right edge*"
} ok
test tgo-13 {grown shape 0.43 from the right edge} {
    llength [uxel::check_tgo_cell {{MH {2.0 1.0 3.62 2.0}}} {} 4.32 $KH]
} 1
# The review's case (S5): hv NMOS Activ (W 0.6, L 0.45) 0.135 from a K edge
test tgo-14 {hv NMOS 0.135 from a K edge: ThickGateOx past the edge} {
    set act [uxel::activ_rect 0.6 0.45 1 0.70 1.0]
    list [uxel::fmt [lindex $act 0]] \
        [fails {uxel::check_tgo_cell [list [list MHN $act]] {} 4.32 $KK} "*around MHN is -0.135 um from the left edge*"]
} {0.135 ok}
test tgo-15 {the edge fails with the near shape first or last} {
    set near {MB {0.695 1.0 1.825 2.0}}
    set far {MA {2.0 1.0 3.0 2.0}}
    list [fails {uxel::check_tgo_cell [list $far $near] {} 4.32 $KK} "*around MB is 0.425*"] \
         [fails {uxel::check_tgo_cell [list $near $far] {} 4.32 $KK} "*around MB is 0.425*"]
} {ok ok}
# A turned hv PMOS 0.15 wide: Activ + 0.27 is 0.69 wide, grown to 0.86 it reaches 0.415
test tgo-16 {a narrow shape's grow-min counts against the edge} {
    fails {uxel::check_tgo_cell {{MP {0.77 2.0 0.92 3.0}}} {} 4.32 $KK} "*around MP is 0.415 um from the left edge*"
} ok
test tgo-17 {a bridge between two shapes is checked against the edges as well} {
    llength [uxel::check_tgo_cell [list {MA {0.70 1.0 1.83 2.0}} {MB {2.4 1.0 3.4 2.0}}] {} 4.32 $KK]
} 3
test tgo-18 {garbled edges} { catch {uxel::check_tgo_cell {{MH {2.0 1.0 3.0 2.0}}} {} 4.32 {left K}} } 1
test tgo-19 {missing cell width} { catch {uxel::check_tgo_cell {{MH {2.0 1.0 3.0 2.0}}} {} "" $KK} } 1
test tgo-20 {no hv shape: nothing to grow} { uxel::check_tgo_cell {} {{ML {0.2 1.0 1.0 2.0}}} 4.32 $KK } {}

# ---- NWell width and space -------------------------------------------------

# nw_min 0.62 is NW.a and NW.b; each case returns the number of shapes kept
test nwell-1 {NWell 0.62 wide} { uxel::check_nwell {{A {1.0 1.75 1.62 5.81}}} } 1
test nwell-2 {NWell 0.615 wide} { fails {uxel::check_nwell {{A {1.0 1.75 1.615 5.81}}}} "*NWell A is 0.615 um wide; the template needs nw_min 0.62 um (NW.a)*" } ok
test nwell-3 {NWell 0.615 high} { fails {uxel::check_nwell {{A {1.0 1.75 3.0 2.365}}}} "*NWell A is 0.615 um wide*" } ok
test nwell-4 {NWell 0.62 high} { uxel::check_nwell {{A {1.0 1.75 3.0 2.37}}} } 1
test nwell-5 {two NWells 0.62 apart} { uxel::check_nwell {{A {0 1.75 1.0 5.81}} {B {1.62 1.75 2.62 5.81}}} } 2
test nwell-6 {two NWells 0.615 apart} {
    fails {uxel::check_nwell {{A {0 1.75 1.0 5.81}} {B {1.615 1.75 2.615 5.81}}}} "*NWell A and NWell B are 0.615 um apart; the template needs nw_min 0.62 um (NW.b)*"
} ok
test nwell-7 {two NWells 0.615 apart in y} {
    fails {uxel::check_nwell {{A {0 1.75 1.0 2.75}} {B {0 3.365 1.0 4.365}}}} "*are 0.615 um apart*"
} ok
test nwell-8 {the near pair fails whether it comes first or last} {
    set far  {C {4.0 1.75 5.0 5.81}}
    set near {{A {0 1.75 1.0 5.81}} {B {1.615 1.75 2.615 5.81}}}
    list [fails {uxel::check_nwell [list {*}$near $far]} "*NWell A and NWell B are 0.615 um apart*"] \
         [fails {uxel::check_nwell [list $far {*}[lreverse $near]]} "*NWell B and NWell A are 0.615 um apart*"]
} {ok ok}
test nwell-9 {corners 0.64 apart diagonally, under 0.62 in x and in y} {
    uxel::check_nwell {{A {0 0 1.0 1.0}} {B {1.5 1.4 2.5 2.4}}}
} 2
test nwell-10 {corners 0.602 apart diagonally} {
    fails {uxel::check_nwell {{A {0 0 1.0 1.0}} {B {1.45 1.4 2.45 2.4}}}} "*are 0.6021 um apart*"
} ok

# Shapes that touch or overlap merge
test nwell-11 {two NWells that touch along a side} { uxel::check_nwell {{A {0 1.75 1.0 5.81}} {B {1.0 1.75 2.0 5.81}}} } 2
test nwell-12 {two NWells that overlap} { uxel::check_nwell {{A {0 1.75 1.0 5.81}} {B {0.8 1.95 2.0 5.0}}} } 2
test nwell-13 {the lsdn band with its notch, three shapes touching} {
    uxel::check_nwell {{L {-0.24 1.75 1.425 5.81}} {M {1.425 1.95 3.795 5.81}} {R {3.795 1.75 4.56 5.81}}}
} 3
test nwell-14 {two NWells that touch over 0.615 only} {
    fails {uxel::check_nwell {{A {0 0 1.0 1.0}} {B {1.0 0.385 2.0 1.385}}}} "*NWell A and NWell B meet over 0.615 um; the template needs nw_min 0.62 um across the joint*"
} ok
test nwell-15 {two NWells that touch over 0.62} { uxel::check_nwell {{A {0 0 1.0 1.0}} {B {1.0 0.38 2.0 1.38}}} } 2
test nwell-16 {two NWells that touch at a corner} {
    fails {uxel::check_nwell {{A {0 0 1.0 1.0}} {B {1.0 1.0 2.0 2.0}}}} "*meet over 0 um*"
} ok
test nwell-17 {two NWells that overlap at a corner, 0.1 by 0.1} {
    fails {uxel::check_nwell {{A {0 0 1.0 1.0}} {B {0.9 0.9 1.9 1.9}}}} "*meet over 0.1414 um*"
} ok

# A gap that a third shape fills is no space; one it fills in part is
test nwell-18 {a gap of 0.3 filled by a third shape} {
    uxel::check_nwell {{A {0 0 1.0 1.0}} {B {1.3 0 2.3 1.0}} {C {0.5 0 1.8 1.0}}}
} 3
test nwell-19 {a gap of 0.3 filled over half its length} {
    fails {uxel::check_nwell {{A {0 0 1.0 1.0}} {B {1.3 0 2.3 1.0}} {C {0.5 0.5 1.8 1.5}}}} "*NWell A and NWell B are 0.3 um apart*"
} ok

# A shape inside another adds nothing: a device well in the band
test nwell-20 {a narrow NWell inside a wide one is left out} { uxel::check_nwell {{A {0 1.75 2.0 5.81}} {B {0.5 2.0 0.8 3.0}}} } 1
test nwell-21 {two equal NWells count once, in either order} {
    list [uxel::check_nwell {{A {0 1.75 2.0 5.81}} {B {0 1.75 2.0 5.81}}}] \
         [uxel::check_nwell {{B {0 1.75 2.0 5.81}} {A {0 1.75 2.0 5.81}}}]
} {1 1}
test nwell-22 {two device wells 0.34 apart inside the band} {
    uxel::check_nwell {{band {-0.24 1.75 1.77 5.81}} {P1 {0.34 1.79 1.77 3.61}} {P2 {0.34 3.95 1.77 5.32}}}
} 1
test nwell-23 {a device well 0.615 below the band} {
    fails {uxel::check_nwell {{band {-0.24 1.75 3.12 5.81}} {P {0.725 0.015 2.155 1.135}}}} "*NWell band and NWell P are 0.615 um apart*"
} ok
test nwell-24 {no NWell} { uxel::check_nwell {} } 0

# Bad input
test nwell-25 {a garbled coordinate} { fails {uxel::check_nwell {{A {1.0 1.75 1,6 5.81}}}} "*NWell A coordinate '1,6' is not a number*" } ok
test nwell-26 {three numbers} { fails {uxel::check_nwell {{A {1.0 1.75 1.62}}}} "*NWell A rectangle '1.0 1.75 1.62' is not four numbers*" } ok
test nwell-27 {a reversed rectangle} { fails {uxel::check_nwell {{A {1.62 1.75 1.0 5.81}}}} "*NWell A rectangle '1.62 1.75 1.0 5.81' is empty or reversed*" } ok
test nwell-28 {an entry without a name} { fails {uxel::check_nwell {{1.0 1.75 1.62 5.81}}} "*is not a name and a rectangle*" } ok
test nwell-29 {an unbalanced list} {
    set bad "\{A \{1.0 1.75 1.62 5.81\}"
    fails {uxel::check_nwell $bad} "*NWell list*is not a list*"
} ok

# ---- Cell registry ---------------------------------------------------------

test reg-1 {edges as the registry has them} { uxel::check_registry_edges uxel_lsup_x1 K H } {}
test reg-2 {edges that differ} { fails {uxel::check_registry_edges uxel_lsup_x1 K K} "*edges 'K K' of uxel_lsup_x1 differ from the registry's 'K H'*" } ok
test reg-3 {edges swapped} { fails {uxel::check_registry_edges uxel_lsup_x1 H K} "*edges 'H K'*'K H'*" } ok
test reg-4 {a test cell is not checked} { uxel::check_registry_edges t_good H H } {}
test reg-5 {a uxel cell missing from the registry} { fails {uxel::check_registry_edges uxel_lsdn_x9 K K} "*cell uxel_lsdn_x9 is not in cells/registry.tcl*" } ok
test reg-6 {ports in the registry's order} { uxel::check_registry_ports uxel_isoand_x1 {A ISO Y VDD VSS} } {}
test reg-7 {two ports swapped} { fails {uxel::check_registry_ports uxel_isoand_x1 {ISO A Y VDD VSS}} "*port order 'ISO A Y VDD VSS' of uxel_isoand_x1 differs from the registry's 'A ISO Y VDD VSS'*" } ok
test reg-8 {a port missing} { fails {uxel::check_registry_ports uxel_isoand_x1 {A ISO Y VDD}} "*port order 'A ISO Y VDD'*" } ok
test reg-9 {a port too many} { fails {uxel::check_registry_ports uxel_lsdn_x1 {IN OUT VDD VDDH VSS}} "*differs from the registry's 'IN OUT VDD VSS'*" } ok
test reg-10 {a test cell's ports are not checked} { uxel::check_registry_ports t_good {} } {}
test reg-11 {every registry cell passes its own entry} {
    set bad {}
    foreach c [uxel::registry::names] {
        set e [uxel::registry::get $c]
        if {[catch {uxel::check_registry_edges $c {*}[dict get $e edges]
                    uxel::check_registry_ports $c [dict get $e ports]} msg]} { lappend bad $msg }
    }
    set bad
} {}
test reg-12 {no registry loaded: the check fails} {
    set i [interp create]
    $i eval [list set root $root]
    $i eval {
        source [file join $root tech uxel_template.tcl]
        source [file join $root tcl uxel check.tcl]
    }
    set r [list [catch {$i eval {uxel::check_registry_edges uxel_lsdn_x1 K K}} e] [string match "*registry*is not loaded*" $e]]
    interp delete $i
    set r
} {1 1}
test reg-13 {no cell name} { fails {uxel::check_registry_edges "" K K} "*no cell name*" } ok
test reg-14 {a garbled port list} { fails {uxel::check_registry_ports uxel_isoand_x1 "A \{ISO Y VDD VSS"} "*port order*differs*" } ok
test reg-15 {the same ports with other spacing} { uxel::check_registry_ports uxel_isoand_x1 " A ISO  Y VDD VSS " } {}

cleanupTests
