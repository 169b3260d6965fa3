# ============================================================================
# layout.tcl: uxel layout procedures, run inside Magic
# ============================================================================

# Coordinates and sizes in um. Devices come only from the kit's generators
# (magic::gencell sg13g2::...); numbers come from tech/uxel_template.tcl.
namespace eval uxel {
    variable cell  ""      ;# cell being built
    variable cw    0       ;# its width
    variable edges {}      ;# {left K|H right K|H}
    variable devs          ;# name -> dict (type w l nf x y rot activ ports)
    array set devs {}
    variable hvact {}      ;# {name rect} of hv Activ, for the ThickGateOx check
    variable lvact {}      ;# {name rect} of lv Activ
    variable nwell {}      ;# {name rect} of NWell, drawn and the generators'
    variable psd   {}      ;# pSD boxes for the GDS
}

# ---- Shapes ----------------------------------------------------------------

proc uxel::um {v} { return [format %.4fum $v] }

proc uxel::rect {layer x1 y1 x2 y2} {
    variable cw
    uxel::check_rect_edges $layer [list $x1 $y1 $x2 $y2] $cw
    uxel::check_rail_band $layer [list $x1 $y1 $x2 $y2]
    uxel::rect_across $layer $x1 $y1 $x2 $y2
}

# Rails, rail ties, the VDDH stripe and the NWell band cross the side edges on
# purpose: no edge keep-out
proc uxel::rect_across {layer x1 y1 x2 y2} {
    variable hvact; variable lvact; variable nwell
    foreach {what v} [list x1 $x1 y1 $y1 x2 $x2 y2 $y2] { uxel::check_coord "$layer $what" $v }
    if {$x2 <= $x1 || $y2 <= $y1} {
        uxel::fail "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    # Activ drawn as a shape (ties) grows ThickGateOx like device Activ (R5)
    if {$layer in {hvnsd hvpsd hvndiff hvpdiff}} {
        lappend hvact [list "$layer at $x1 $y1" [list $x1 $y1 $x2 $y2]]
    } elseif {$layer in {nsd psd ndiff pdiff}} {
        lappend lvact [list "$layer at $x1 $y1" [list $x1 $y1 $x2 $y2]]
    } elseif {$layer in {nwell nw}} {
        set r [list $x1 $y1 $x2 $y2]
        lappend nwell [list "rectangle [lmap v $r {uxel::fmt $v}]" $r]
    }
    box values [uxel::um $x1] [uxel::um $y1] [uxel::um $x2] [uxel::um $y2]
    magic::paint $layer
}

# ---- Cell, wells and ties --------------------------------------------------

# width a whole number of sites; side edges K or H, as the registry has them
proc uxel::cell_begin {name width left right} {
    variable cell; variable cw; variable edges; variable devs
    variable hvact; variable lvact; variable psd; variable nwell
    uxel::check_kit [tech name]
    uxel::check_width $width
    foreach e [list $left $right] {
        if {$e ni {K H}} { uxel::fail "side edge '$e' is neither K nor H" }
    }
    uxel::check_registry_edges $name $left $right
    set cell $name
    set cw $width
    set edges [dict create left $left right $right]
    array unset devs
    array set devs {}
    set hvact {}
    set lvact {}
    set psd {}
    set nwell {}
    random seed 1
    load $name -silent
    box values 0 0 0 0

    # rails
    set hw [expr {$uxel::t::rail_w / 2.0}]
    foreach {net y} $uxel::t::rail_y {
        uxel::rect_across metal1 0 [expr {$y - $hw}] $width [expr {$y + $hw}]
    }
}

# A K edge carries the band 0.24 past the edge
proc uxel::vdd_band {x1 x2} {
    lassign $uxel::t::nw_band y1 y2
    uxel::rect_across nwell $x1 $y1 $x2 $y2
}

# P+ ties under the VSS rails, N+ under VDD, over ranges {x1 x2 lv|hv}
proc uxel::rail_tie {rail ranges} {
    set h [expr {$uxel::t::tie_h / 2.0}]
    set c [expr {$uxel::t::cont / 2.0}]
    foreach {net y} $uxel::t::rail_y {
        if {$net ne $rail} continue
        foreach r $ranges {
            lassign $r x1 x2 kind
            if {$rail eq "VDD"} {
                set d [expr {$kind eq "hv" ? "hvnsd" : "nsd"}]
                set k [expr {$kind eq "hv" ? "hvnsc" : "nsc"}]
            } else {
                set d [expr {$kind eq "hv" ? "hvpsd" : "psd"}]
                set k [expr {$kind eq "hv" ? "hvpsc" : "psc"}]
            }
            uxel::rect_across $d $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
            # One Cont per site at the kit's places (x = 0.16 + 0.48 k), so the
            # Cont of abutted cells, kit or uxel, in any flip, fall on each other.
            for {set cx 0.16} {$cx + $uxel::t::cont <= $x2 - 0.07 + 1e-9} {set cx [expr {$cx + $uxel::t::cont_pitch}]} {
                if {$cx < $x1 + 0.07 - 1e-9} continue
                uxel::rect_across $k $cx [expr {$y - $c}] [expr {$cx + $uxel::t::cont}] [expr {$y + $c}]
            }
        }
    }
}

# The kit's PMOS-band pSD over x1 .. x2, in both rows. It crosses the side
# edges on purpose, to merge with a neighbour's pSD.
proc uxel::psd_band {x1 x2} {
    variable psd
    uxel::check_coord "pSD band x1" $x1
    uxel::check_coord "pSD band x2" $x2
    if {$x2 <= $x1} { uxel::fail "pSD band x $x1..$x2 um is reversed or empty" }
    foreach {y1 y2} $uxel::t::psd_bands {
        lappend psd [list $x1 $y1 $x2 $y2]
    }
}

# ---- Devices ---------------------------------------------------------------

# Channel centred at (x, y). Options: -nf N, -gate none|top|bottom|both,
# -rot 0|90, -reason TEXT (hv PMOS L under 0.45).
proc uxel::dev {name type w l x y args} {
    variable devs; variable cell; variable cw; variable edges
    variable hvact; variable lvact; variable nwell
    set opt [dict merge {-nf 1 -gate top -reason "" -rot 0} $args]
    set rot [dict get $opt -rot]
    if {$rot ni {0 90}} { uxel::fail "rotation '$rot' of $name is not 0 or 90" }
    set nf [dict get $opt -nf]
    uxel::check_device $type $w $l $nf [dict get $opt -reason]
    uxel::check_coord "x of $name" $x
    uxel::check_coord "y of $name" $y
    if {[info exists devs($name)]} { uxel::fail "device name $name used twice" }
    switch -- [dict get $opt -gate] {
        none    { set topc 0; set botc 0 }
        top     { set topc 1; set botc 0 }
        bottom  { set topc 0; set botc 1 }
        both    { set topc 1; set botc 1 }
        default { uxel::fail "gate contact '[dict get $opt -gate]' is not none, top, bottom or both" }
    }

    # keep-outs
    set act [uxel::activ_rect $w $l $nf $x $y]
    if {$rot == 90} {
        lassign $act ax1 ay1 ax2 ay2
        set hx [expr {($ay2 - $ay1) / 2.0}]
        set hy [expr {($ax2 - $ax1) / 2.0}]
        set act [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
    }
    set hv [string match sg13_hv_* $type]
    set nch [string match *nmos $type]
    if {$nch} {
        uxel::check_edges [expr {$hv ? "nact_hv" : "nact_lv"}] $act $cw $edges
    } else {
        uxel::check_edges pact $act $cw $edges
        uxel::check_edges [expr {$hv ? "pgate_hv" : "pgate_lv"}] \
            [uxel::channel_rect $w $l $nf $x $y $rot] $cw $edges
    }
    if {$hv} { lappend hvact [list $name $act] } else { lappend lvact [list $name $act] }

    # The generator paints its own NWell around PMOS Activ, by its sub_surround
    # (0.31 lv, 0.62 hv), so that well counts in the NWell check as drawn.
    if {!$nch} {
        set enc [expr {$hv ? $uxel::t::nw_enc_p_hv : $uxel::t::nw_enc_p}]
        lappend nwell [list "of $name" [uxel::bloat $act $enc]]
    }

    # kit generator
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 conn_gates 0
    set def [instance list celldef $name]
    if {$def eq ""} { uxel::fail "the kit's generator made no $type for $name" }

    # generator's port labels, device coordinates
    load $def -silent
    select top cell
    lassign [box values] dx1 dy1 dx2 dy2
    set ports {}
    set i [port first]
    while {$i >= 0} {
        set pn [port $i name]
        findlabel $pn
        lassign [box values] lx1 ly1
        dict set ports $pn [list $lx1 $ly1]
        set i [port $i next]
    }
    load $cell -silent

    # Channel centre: x midway across the device (the generator draws it
    # symmetric in x), y that of the diffusion labels.
    set cx [expr {($dx1 + $dx2) / 2.0}]
    set cy ""
    dict for {pn p} $ports {
        if {[string match {[DS]*} $pn]} { set cy [lindex $p 1]; break }
    }
    if {$cy eq ""} { uxel::fail "the generator's $type for $name has no D or S label" }

    # The instance lies with its lower left at (0, 0): move it so (cx, cy) is at
    # (x, y). Turned 90 degrees counterclockwise (Magic's rotate turns clockwise,
    # so 270), a device point (u, v) goes to (-v, u).
    select cell $name
    if {$rot == 90} {
        rotate 270
        set tx [expr {$x - $dy2 + $cy}]
        set ty [expr {$y - $cx + $dx1}]
    } else {
        set tx [expr {$x - ($cx - $dx1)}]
        set ty [expr {$y - ($cy - $dy1)}]
    }
    move to [uxel::um $tx] [uxel::um $ty]
    select clear

    set cellports {}
    dict for {pn p} $ports {
        set u [expr {[lindex $p 0] - $cx}]
        set v [expr {[lindex $p 1] - $cy}]
        if {$rot == 90} { lassign [list [expr {-$v}] $u] u v }
        dict set cellports $pn [list [expr {$x + $u}] [expr {$y + $v}]]
    }
    set devs($name) [dict create type $type w $w l $l nf $nf x $x y $y rot $rot activ $act ports $cellports]
    return $devs($name)
}

# Port {x y} of a device as the generator labelled it (D, S, G, D0, S1, G0 ...)
proc uxel::at {name port} {
    variable devs
    if {![info exists devs($name)]} { uxel::fail "no device $name" }
    set p [dict get $devs($name) ports]
    if {![dict exists $p $port]} { uxel::fail "device $name has no port $port (has [dict keys $p])" }
    return [dict get $p $port]
}

# Diffusion column k (0 .. nf): even k the generator's D, odd k its S
proc uxel::sd {name k} {
    variable devs
    set d $devs($name)
    dict with d {}
    if {$k < 0 || $k > $nf} { uxel::fail "$name has no diffusion $k (0..$nf)" }
    set u [expr {-[uxel::finger_span $l $nf] / 2.0 - 0.19 + $k * ($l + 0.38)}]
    return [uxel::dev_point $name $u 0]
}

# Gate k (0 .. nf-1) contact, side top or bottom in the device's own frame
proc uxel::gate {name k {side top}} {
    variable devs
    set d $devs($name)
    dict with d {}
    if {$k < 0 || $k >= $nf} { uxel::fail "$name has no gate $k (0..[expr {$nf - 1}])" }
    set u [expr {-[uxel::finger_span $l $nf] / 2.0 + $l / 2.0 + $k * ($l + 0.38)}]
    set v [expr {($w / 2.0 + 0.22) * ($side eq "top" ? 1 : -1)}]
    return [uxel::dev_point $name $u $v]
}

# (u, v) in a device's own frame, in cell coordinates
proc uxel::dev_point {name u v} {
    variable devs
    set d $devs($name)
    if {[dict get $d rot] == 90} { lassign [list [expr {-$v}] $u] u v }
    return [list [expr {[dict get $d x] + $u}] [expr {[dict get $d y] + $v}]]
}

# Activ, diffusion and gate places, to the log
proc uxel::report_devices {} {
    variable devs
    foreach n [lsort [array names devs]] {
        set d $devs($n)
        set line "DEV $n [dict get $d type] w=[dict get $d w] nf=[dict get $d nf] activ=[lmap v [dict get $d activ] {uxel::fmt $v}]"
        for {set k 0} {$k <= [dict get $d nf]} {incr k} { append line " sd$k=[lmap v [uxel::sd $n $k] {uxel::fmt $v}]" }
        for {set k 0} {$k < [dict get $d nf]} {incr k} {
            append line " g$k=[lmap v [uxel::gate $n $k top] {uxel::fmt $v}]/[lmap v [uxel::gate $n $k bottom] {uxel::fmt $v}]"
        }
        puts $line
    }
}

# ---- Contacts and vias -----------------------------------------------------

# Magic draws a via as its 0.29 um square area: the 0.19 um cut (V1.a, V2.a) and
# 0.05 um of both metals around it
proc uxel::via {kind x y} {
    if {$kind ni {via1 via2}} { uxel::fail "via kind '$kind' is not via1 or via2" }
    set h 0.145
    uxel::rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack from Metal1 up to metal2 or metal3
proc uxel::via_up {x y top} {
    uxel::via via1 $x $y
    if {$top eq "metal3"} {
        uxel::via via2 $x $y
        # Metal2 between the vias 0.29 x 0.50 (M2.d, 0.144 um2)
        uxel::rect metal2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    }
}

# GatPoly 0.30 square (Cnt.d 0.07 around the 0.16 Cont); Metal1 0.26 along dir
# (h or v) and 0.16 across it (M1.c1 0.05 at the two ends only), so that two of
# them sit 0.51 apart
proc uxel::polycont {x y {dir h}} {
    uxel::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    uxel::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    if {$dir eq "h"} {
        uxel::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        uxel::rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# GatPoly jumper across a rail: a contact at (x, y1) below the rail, one at
# (x, y2) above it, joined by GatPoly W wide. Nets cross a rail this way,
# because the block's via stacks may take the rail's band in Metal2 (D1). The
# rail tie must be broken round x, keeping Gat.d 0.07 from the jumper.
proc uxel::jumper {x y1 y2 {w 0.20}} {
    if {$y2 <= $y1 + 0.30} { uxel::fail "jumper at x $x: contact at y $y2 is not above the one at y $y1" }
    set h [expr {$w / 2.0}]
    uxel::rect poly [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    uxel::polycont $x $y1 h
    uxel::polycont $x $y2 h
}

# ---- Pins ------------------------------------------------------------------

proc uxel::vddh_stripe {} {
    variable cw
    set h [expr {$uxel::t::vddh_w / 2.0}]
    uxel::rect_across metal3 0 [expr {$uxel::t::vddh_y - $h}] $cw [expr {$uxel::t::vddh_y + $h}]
}

# Label over a rectangle, made a port with use and direction
proc uxel::pin {name layer x1 y1 x2 y2 dir use {across 0}} {
    if {$across} { uxel::rect_across $layer $x1 $y1 $x2 $y2 } else { uxel::rect $layer $x1 $y1 $x2 $y2 }
    box values [uxel::um $x1] [uxel::um $y1] [uxel::um $x2] [uxel::um $y2]
    label $name c $layer
    select area label
    port make
    port use $use
    port class $dir
    select clear
}

# VSS on both outer rails, VDD on the middle one
proc uxel::rail_pins {} {
    variable cw
    set hw [expr {$uxel::t::rail_w / 2.0}]
    foreach {net y} $uxel::t::rail_y {
        uxel::pin $net metal1 0 [expr {$y - $hw}] $cw [expr {$y + $hw}] inout \
            [expr {$net eq "VDD" ? "power" : "ground"}] 1
    }
}

# ---- Finish ----------------------------------------------------------------

# ThickGateOx as grown, and NWell width and space, over every device and shape
# placed so far
proc uxel::check_devices {} {
    variable hvact; variable lvact; variable cw; variable edges; variable nwell
    uxel::check_tgo_cell $hvact $lvact $cw $edges
    uxel::check_nwell $nwell
}

# Abutment box, LEF properties, ports in the registry's order; .mag, GDS, LEF
proc uxel::cell_end {outdir porder} {
    variable cell; variable cw; variable psd
    uxel::check_devices
    uxel::check_registry_ports $cell $porder
    box values 0 0 [uxel::um $cw] [uxel::um $uxel::t::site_h]
    # With units microns, Magic reads the property in um.
    property FIXED_BBOX [list 0 0 $cw $uxel::t::site_h]
    property LEFclass CORE
    property LEFsite $uxel::t::site_name
    property LEFsymmetry "X Y"
    set i 1
    foreach p $porder {
        if {[catch {port $p index $i} e]} { uxel::fail "port $p has no label in $cell: $e" }
        incr i
    }

    # Erase the generator's terminal labels (D, S, G, D0 ...) in every device cell
    # before writing: in the flat GDS that the kit's LVS reads they merge into the
    # top cell's net names and fail its port check (S2).
    foreach child [cellname list children $cell] {
        load $child -silent
        select top cell
        erase labels
    }
    load $cell -silent
    select clear

    file mkdir $outdir/mag $outdir/gds
    cd $outdir/mag
    writeall force
    set gds $outdir/gds/$cell.gds
    gds write $gds
    uxel::gds_nodate $gds
    if {[llength $psd] > 0} { uxel::gds_add_boxes $gds $cell {*}$uxel::t::psd_gds $psd }
    uxel::check_gds_labels $gds $cell $porder

    # The Makefile adds the header line and writes $outdir/lef/$cell.lef
    file mkdir $outdir/lef
    lef write $outdir/lef/$cell.lef.magic
}

# Any error ends Magic with exit status 1 and the message
proc uxel::run {body} {
    if {[catch {uplevel #0 $body} e]} {
        puts stderr "ERROR: $e\n$::errorInfo"
        exit 1
    }
    quit -noprompt
}
