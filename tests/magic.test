# ============================================================================
# magic.test: layout procedures run inside Magic with the kit
# ============================================================================
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells registry.tcl]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rc  [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set out [file join $root build tests magic]
file mkdir $out

# ---- Runners ---------------------------------------------------------------

# As the Makefile runs a generator; returns {status output}
proc magic_run {script build} {
    global root rc
    set ::env(UXEL_ROOT)  $root
    set ::env(UXEL_BUILD) $build
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} text opts]} {
        set status [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $status]} { set status -1 }
    }
    return [list $status $text]
}

proc magic_case {name} {
    global root out
    return [magic_run [file join $root tests cases $name.tcl] $out]
}

proc fails_with {name pattern} {
    lassign [magic_case $name] status text
    if {$status != 1} { return "status $status" }
    if {![string match "*ERROR: $pattern*" $text]} { return "no message: [string range $text end-300 end]" }
    return ok
}

proc read_bytes {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    return $data
}

# ---- Bad input -------------------------------------------------------------

test magic-1 {unknown device} { fails_with magic_bad_device "*unknown device 'sg13_hv_nfet'*" } ok
test magic-2 {hv L 5 nm under the minimum} { fails_with magic_short_l "*L 0.445 um of sg13_hv_nmos*0.45*" } ok
test magic-3 {cell width not a whole number of sites} { fails_with magic_width "*cell width 8.40 um is no multiple*" } ok
test magic-4 {device off the 5 nm grid} { fails_with magic_offgrid "*y of M1 1.502 um is off the 0.005 um grid*" } ok
test magic-5 {hv N+ Activ too near an H edge} { fails_with magic_hv_edge "*0.855 um from the right H edge*" } ok
test magic-6 {lv Activ inside ThickGateOx as grown} { fails_with magic_lv_in_tgo "*lv Activ of ML*TGO.b*" } ok
test magic-9 {lv Activ near an hv tie drawn as a shape, not a device} { fails_with magic_lv_near_hvtie "*lv Activ of ML*TGO.b*" } ok
test magic-10 {ThickGateOx grown 0.425 um from a side edge} {
    fails_with magic_tgo_edge "*ThickGateOx grown around MH is 0.425 um from the left edge; the template needs 0.43 um*"
} ok
test magic-11 {a registry cell begun with other edges} {
    fails_with magic_registry_edges "*edges 'K H' of uxel_lsdn_x1 differ from the registry's 'K K'*"
} ok
test magic-12 {a registry cell ended with another port order} {
    fails_with magic_registry_ports "*port order 'VSS VDD' of uxel_tapdh differs from the registry's 'VDD VSS'*"
} ok
test magic-16 {a pSD band given right to left} {
    fails_with magic_psd_reversed "*pSD band x 1.03..-0.07 um is reversed or empty*"
} ok

test magic-14 {Metal2 5 nm into the VDD rail's band stops the build} {
    fails_with magic_rail_band "*metal2 at y 2..3.43 um reaches into the band of the VDD rail*"
} ok

test magic-18 {an NWell 0.615 um wide stops the build} {
    fails_with magic_nwell_narrow "*NWell rectangle 0.6 1.75 1.215 5.81 is 0.615 um wide; the template needs nw_min 0.62 um (NW.a)*"
} ok
test magic-19 {a PMOS whose generated NWell is 0.615 um from the band stops the build} {
    fails_with magic_nwell_device "*NWell rectangle -0.24 1.75 3.12 5.81 and NWell of MP are 0.615 um apart*"
} ok

# ---- Valid cells -----------------------------------------------------------

test magic-7 {a valid cell builds, and the computed places are the generator's} {
    lassign [magic_case magic_good] status text
    set bad {}
    set n 0
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "POS"} continue
        incr n
        lassign $line - dev lab - lx ly - cx cy
        if {abs($lx - $cx) > 0.0051 || abs($ly - $cy) > 0.0051} { lappend bad "$dev $lab $lx,$ly vs $cx,$cy" }
    }
    list $status $n $bad [file exists [file join $out gds t_good.gds]]
} {0 6 {} 1}

# The jumper's GatPoly runs under the rail, and its Metal1 pads keep off it
test magic-15 {a GatPoly jumper across the VDD rail builds; the GDS has GatPoly under the rail and no Metal2} {
    lassign [magic_case magic_jumper] status text
    if {$status != 0} { return "status $status: [string range $text end-300 end]" }
    if {![info exists ::env(PYTHON_EXE)]} { return "PYTHON_EXE is not set: KLayout cannot read the GDS" }
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cell()
def region(l, d): return db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
rail = db.Region(db.DBox(0.0, 3.56, 1.92, 4.00).to_itype(ly.dbu))
print("POLY", (region(5, 0) & rail).area() * ly.dbu * ly.dbu)
print("METAL2", region(10, 0).area())
print("ACTIV", (region(1, 0) & region(5, 0)).area())
}
    set found {}
    foreach line [split [exec $::env(PYTHON_EXE) -c $py [file join $out gds t_jumper.gds]] \n] {
        lassign $line key value
        dict set found $key [format %.4f $value]
    }
    list [dict get $found POLY] [dict get $found METAL2] [dict get $found ACTIV]
} {0.0880 0.0000 0.0000}

# Each registry cell built twice, as the Makefile builds it, a second apart so
# that an unzeroed date would differ
test magic-8 {a rebuild gives the same GDS bytes, for every cell of the registry} {
    set build [file join $root build tests rebuild]
    file mkdir $build
    set bad {}
    set cells [uxel::registry::names]
    foreach cell $cells {
        set gds [file join $build gds $cell.gds]
        set bytes {}
        foreach run {1 2} {
            file delete $gds
            lassign [magic_run [file join $root cells $cell $cell.tcl] $build] status text
            if {$status != 0} { lappend bad "$cell run $run: status $status"; break }
            if {![file exists $gds] || [file size $gds] == 0} { lappend bad "$cell run $run: no GDS"; break }
            lappend bytes [read_bytes $gds]
            if {$run == 1} { after 1100 }
        }
        if {[llength $bytes] == 2 && ![string equal {*}$bytes]} { lappend bad "$cell: GDS bytes differ" }
    }
    list [llength $cells] $bad
} [list [llength [uxel::registry::names]] {}]

# ---- ThickGateOx model against Magic ---------------------------------------

# Magic writes the probe's GDS; KLayout merges its ThickGateOx (44/0); the bounding
# boxes must be the shapes that uxel::check_tgo models, a bridged pair as one.
test magic-13 {Magic's ThickGateOx: bridged at 0.855 and 0.86, apart at 0.865, grown to 0.86} {
    lassign [magic_case magic_tgo_probe] status text
    if {$status != 0} { return "status $status: [string range $text end-300 end]" }
    lappend ::auto_path [file join $root tcl]
    package require uxel
    set hv {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "HV"} { lappend hv [list [lindex $line 1] [lrange $line 2 5]] }
    }
    set model {}
    set grown [uxel::check_tgo $hv {}]
    set merged {}
    foreach g $grown {
        lassign $g name r
        if {[string match *+* $name]} { lappend merged {*}[split $name +] }
    }
    foreach g $grown {
        lassign $g name r
        if {$name in $merged} continue
        lappend model [lmap v $r {uxel::fmt $v}]
    }
    if {![info exists ::env(PYTHON_EXE)]} { return "PYTHON_EXE is not set: KLayout cannot read the GDS" }
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
r = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(44, 0))).merged()
for p in r.each():
    b = p.bbox()
    print("TGO", *("%.3f" % (v * ly.dbu) for v in (b.left, b.bottom, b.right, b.top)))
}
    set klay {}
    foreach line [split [exec $::env(PYTHON_EXE) -c $py [file join $out gds t_tgo_probe.gds]] \n] {
        if {[lindex $line 0] eq "TGO"} { lappend klay [lmap v [lrange $line 1 4] {uxel::fmt $v}] }
    }
    list [llength $hv] [llength $klay] [expr {[lsort $klay] eq [lsort $model]}] [lsort $klay]
} {7 5 1 {{0.73 0.33 4.665 1.37} {0.73 2.33 4.67 3.37} {0.73 4.33 2.27 5.37} {3.135 4.33 4.675 5.37} {4.72 6.32 5.58 7.18}}}

# ---- Generated NWell against Magic -----------------------------------------

# The NWell check counts each PMOS generator's well as Activ + 0.31 (lv) or
# + 0.62 (hv); KLayout's merged NWell (31/0) of Magic's GDS must be exactly those.
test magic-20 {the generators' NWell is where the NWell check puts it} {
    lassign [magic_case magic_nwell_probe] status text
    if {$status != 0} { return "status $status: [string range $text end-300 end]" }
    if {![info exists ::env(PYTHON_EXE)]} { return "PYTHON_EXE is not set: KLayout cannot read the GDS" }
    set model {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "NW"} { lappend model [lrange $line 1 4] }
    }
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
r = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(31, 0))).merged()
for p in r.each():
    b = p.bbox()
    print("NW", p.is_box(), *("%.3f" % (v * ly.dbu) for v in (b.left, b.bottom, b.right, b.top)))
}
    lappend ::auto_path [file join $root tcl]
    package require uxel
    set klay {}
    foreach line [split [exec $::env(PYTHON_EXE) -c $py [file join $out gds t_nwell_probe.gds]] \n] {
        if {[lindex $line 0] ne "NW"} continue
        if {[lindex $line 1] ne "True"} { return "NWell is not a rectangle: $line" }
        lappend klay [lmap v [lrange $line 2 5] {uxel::fmt $v}]
    }
    list [expr {[lsort $klay] eq [lsort $model]}] [lsort $klay]
} {1 {{0.485 1.44 1.915 2.56} {2.58 3.4 4.42 6.6}}}

# ---- pSD bands in the GDS --------------------------------------------------

# Magic has no layer for pSD without P+ Activ; uxel::cell_end adds the bands to
# the GDS that it writes. KLayout must find them in the top cell, in both rows.
test magic-17 {pSD bands land in the top cell of Magic's GDS, in both rows} {
    lassign [magic_case magic_psd_band] status text
    if {$status != 0} { return "status $status: [string range $text end-300 end]" }
    if {![info exists ::env(PYTHON_EXE)]} { return "PYTHON_EXE is not set: KLayout cannot read the GDS" }
    lappend ::auto_path [file join $root tcl]
    package require uxel
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.top_cell()
print("TOP", top.name, ly.cells())
for p in db.Region(top.begin_shapes_rec(ly.layer(14, 0))).merged().each():
    b = p.bbox()
    print("PSD", *("%.3f" % (v * ly.dbu) for v in (b.left, b.bottom, b.right, b.top)))
}
    set psd {}
    set top {}
    foreach line [split [exec $::env(PYTHON_EXE) -c $py [file join $out gds t_psd_band.gds]] \n] {
        if {[lindex $line 0] eq "TOP"} { set top [lrange $line 1 end] }
        if {[lindex $line 0] eq "PSD"} { lappend psd [lmap v [lrange $line 1 4] {uxel::fmt $v}] }
    }
    list $top [lsort $psd]
} {{t_psd_band 1} {{-0.07 1.76 1.03 3.6} {-0.07 3.96 1.03 5.8}}}

cleanupTests
