# tcltest cases for tcl/uxel/check.tcl: the input checks of the layout procedures.
# Each limit has a case on it and one just past it; garbled and missing inputs fail.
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

# Kit name (the made-up name nokit stands for any other kit).
test kit-1 {the template's kit passes} { uxel::check_kit ihp-sg13g2 } {}
test kit-2 {another kit stops the build, naming it} { fails {uxel::check_kit nokit} "*kit 'nokit'*" } ok
test kit-3 {an empty kit name stops the build} { fails {uxel::check_kit ""} "*kit ''*" } ok

# Devices.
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

# Grid and cell width.
test grid-1 {on grid} { uxel::on_grid 8.165 } 1
test grid-2 {off grid} { uxel::on_grid 8.1625 } 0
test grid-3 {coordinate off grid names its value} { fails {uxel::check_coord "x of m1" 1.001} "*x of m1 1.001 um is off*" } ok
test width-1 {17 sites} { uxel::check_width 8.16 } {}
test width-2 {not a whole number of sites} { fails {uxel::check_width 8.165} "*cell width 8.165 um is no multiple of the 0.48 um site*" } ok
test width-3 {half a site} { fails {uxel::check_width 0.24} "*0.24 um is no multiple*" } ok
test width-4 {zero width} { fails {uxel::check_width 0} "*0 um is no multiple*" } ok
test width-5 {garbled width} { fails {uxel::check_width 8.16um} "*'8.16um' is not a number*" } ok

# Keep-outs at the edges (R8).
set KH {left K right H}
test edge-1 {island 2.04 from the H edge} { uxel::check_edges island {3.0 1.75 6.60 5.81} 8.64 $KH } {}
test edge-2 {island 2.035 from the H edge} { fails {uxel::check_edges island {3.0 1.75 6.605 5.81} 8.64 $KH} "*island is 2.035 um from the right edge*2.04*" } ok
test edge-3 {island 2.035 from the K edge too} { fails {uxel::check_edges island {2.035 1.75 4.0 5.81} 8.64 $KH} "*2.035 um from the left edge*" } ok
test edge-4 {island reaching under the rail ties} { fails {uxel::check_edges island {3.0 0.385 6.0 5.81} 8.64 $KH} "*island y 0.385..5.81*" } ok
test edge-5 {hv N+ 0.86 from the H edge in the band} { uxel::check_edges nact_hv {6.0 1.5 7.78 2.5} 8.64 $KH } {}
test edge-6 {hv N+ 0.855 from the H edge in the band} { fails {uxel::check_edges nact_hv {6.0 1.5 7.785 2.5} 8.64 $KH} "*0.855 um from the right H edge*0.86*" } ok
test edge-7 {hv N+ near the H edge below the band's reach} { uxel::check_edges nact_hv {6.0 0.36 8.3 1.13} 8.64 $KH } {}
test edge-8 {hv N+ just into the band's reach} { fails {uxel::check_edges nact_hv {6.0 0.36 8.3 1.135} 8.64 $KH} "*y 0.36..1.135*" } ok
test edge-9 {lv N+ 0.545 from the H edge} { fails {uxel::check_edges nact_lv {6.0 2.0 8.095 3.0} 8.64 $KH} "*0.545 um*0.55*" } ok
test edge-10 {N+ by a K edge has no keep-out} { uxel::check_edges nact_hv {0.1 2.0 1.0 3.0} 8.64 $KH } {}
test edge-11 {P+ device Activ 0.555 from an edge} { fails {uxel::check_edges pact {0.555 2.0 1.5 3.0} 8.64 $KH} "*P+ device Activ is 0.555 um*" } ok
test edge-12 {unknown keep-out kind} { fails {uxel::check_edges nwell {0 0 1 1} 8.64 $KH} "*unknown keep-out kind 'nwell'*" } ok

# PMOS gates near a side edge: pSD grows 0.30 (lv) or 0.40 (hv) around a gate.
test pgate-1 {lv PMOS gate 0.68 from the K edge} { uxel::check_edges pgate_lv {0.68 2.1 1.48 2.23} 2.40 {left K right K} } {}
test pgate-2 {lv PMOS gate 0.675 from the K edge} { fails {uxel::check_edges pgate_lv {0.675 2.1 1.48 2.23} 2.40 {left K right K}} "*PMOS gate (pgate_lv) is 0.675 um from the left edge*0.68*" } ok
test pgate-3 {hv PMOS gate 0.775 from the right edge} { fails {uxel::check_edges pgate_hv {1.0 2.1 1.625 2.55} 2.40 {left K right K}} "*pgate_hv) is 0.775 um from the right edge*0.78*" } ok
test channel-1 {channel of a turned two-finger lv device} { lmap v [uxel::channel_rect 0.8 0.13 2 1.2 2.76 90] {uxel::fmt $v} } {0.8 2.44 1.6 3.08}
test channel-2 {channel of an upright hv device} { lmap v [uxel::channel_rect 1.0 0.45 1 2.0 1.5 0] {uxel::fmt $v} } {1.775 1 2.225 2}

# Shapes near the side edges (edge_keep).
test keep-1 {Metal1 0.09 from the left edge} { uxel::check_rect_edges metal1 {0.09 1.0 0.5 1.2} 2.40 } {}
test keep-2 {Metal1 0.085 from the left edge} { fails {uxel::check_rect_edges metal1 {0.085 1.0 0.5 1.2} 2.40} "*metal1 at x 0.085..0.5 um is 0.085 um from the left edge; the template keeps 0.09*" } ok
test keep-3 {Metal2 0.10 from the right edge} { fails {uxel::check_rect_edges metal2 {1.0 1.0 2.30 1.2} 2.40} "*0.1 um from the right edge*0.105*" } ok
test keep-4 {a via area 0.105 from the right edge} { uxel::check_rect_edges via1 {2.005 1.0 2.295 1.29} 2.40 } {}
test keep-5 {NWell has no keep-out (the band crosses the edge)} { uxel::check_rect_edges nwell {-0.24 1.75 2.64 5.81} 2.40 } {}

# ThickGateOx as Magic grows it (R5).
set hv1 {N1 {3.0 0.4 4.0 1.1}}
test tgo-1 {lv Activ 0.54 from hv Activ} { llength [uxel::check_tgo [list $hv1] {{MN0 {1.0 0.4 2.46 1.1}}}] } 1
test tgo-2 {lv Activ 0.535 from hv Activ} { fails {uxel::check_tgo [list $hv1] {{MN0 {1.0 0.4 2.465 1.1}}}} "*lv Activ of MN0 is 0.265 um from ThickGateOx*" } ok
test tgo-3 {lv Activ in a bridged gap between two hv devices} {
    fails {uxel::check_tgo [list $hv1 {N2 {5.3 0.4 6.3 1.1}}] {{MX {4.54 0.5 4.76 1.0}}}} "*lv Activ of MX is 0 um*"
} ok
test tgo-4 {the same lv Activ with the hv devices 0.86 apart is clear} {
    llength [uxel::check_tgo [list $hv1 {N2 {5.4 0.4 6.4 1.1}}] {{MX {4.54 0.5 4.86 1.0}}}]
} 2
test tgo-5 {garbled rectangle} { catch {uxel::check_tgo {{N1 {3.0 x 4.0 1.1}}} {{M {0 0 1 1}}}} } 1

cleanupTests
