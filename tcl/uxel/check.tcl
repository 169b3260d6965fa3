# ============================================================================
# check.tcl: input checks of the uxel layout procedures
# ============================================================================

# Plain Tcl, so that tclsh and tcltest run the same checks as the Magic build.
namespace eval uxel {
    namespace export fail on_grid check_kit check_device check_width \
        check_coord check_edges check_rail_band check_tgo check_tgo_cell activ_rect \
        check_nwell check_registry_edges check_registry_ports
}

# ---- Messages and numbers --------------------------------------------------

proc uxel::fail {msg} {
    return -code error -errorcode {UXEL INPUT} "uxel: $msg"
}

proc uxel::on_grid {v} {
    if {![string is double -strict $v]} { return 0 }
    set n [expr {$v / $uxel::t::grid}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# At most 4 decimals, no trailing zeros
proc uxel::fmt {v} {
    set s [format %.4f $v]
    set s [string trimright [string trimright $s 0] .]
    return [expr {$s eq "-0" ? "0" : $s}]
}

proc uxel::check_number {what v} {
    if {![string is double -strict $v]} {
        uxel::fail "$what '$v' is not a number"
    }
}

proc uxel::check_coord {what v} {
    uxel::check_number $what $v
    if {![uxel::on_grid $v]} {
        uxel::fail "$what $v um is off the $uxel::t::grid um grid"
    }
}

# ---- Kit, cell and devices -------------------------------------------------

proc uxel::check_kit {kit} {
    if {$kit ne $uxel::t::kit} {
        uxel::fail "kit '$kit' is not $uxel::t::kit; the template is for $uxel::t::kit only"
    }
}

proc uxel::check_width {w} {
    uxel::check_number "cell width" $w
    set n [expr {$w / $uxel::t::site_w}]
    if {$w <= 0 || abs($n - round($n)) > 1e-6} {
        uxel::fail "cell width $w um is no multiple of the $uxel::t::site_w um site"
    }
}

# hv PMOS may take its 0.40 um minimum only with a written reason
proc uxel::check_device {type w l nf {reason ""}} {
    if {$type ni $uxel::t::devices} {
        uxel::fail "unknown device '$type'; known: $uxel::t::devices"
    }
    uxel::check_coord "W of $type" $w
    uxel::check_coord "L of $type" $l
    if {![string is integer -strict $nf] || $nf < 1} {
        uxel::fail "fingers '$nf' of $type is not a whole number >= 1"
    }
    if {$w < $uxel::t::wmin - 1e-9} {
        uxel::fail "W $w um of $type is under the kit's minimum $uxel::t::wmin um"
    }
    set lmin [dict get $uxel::t::lmin [expr {[string match sg13_lv_* $type] ? "lv" : "hv"}]]
    if {$type eq "sg13_hv_pmos" && $reason ne ""} {
        set lmin [dict get $uxel::t::lmin hvp]
    }
    if {$l < $lmin - 1e-9} {
        uxel::fail "L $l um of $type is under its minimum $lmin um"
    }
}

# ---- Cell registry ---------------------------------------------------------

# cells/registry.tcl is the one source of edges and port order. Test cells (t_*)
# are not in it and are not checked; a uxel_ cell must be in it, so that a
# misspelt name cannot pass unchecked.
proc uxel::registry_entry {name} {
    if {$name eq ""} { uxel::fail "no cell name" }
    if {[namespace which -variable ::uxel::registry::cells] eq ""} {
        uxel::fail "the cell registry (cells/registry.tcl) is not loaded"
    }
    if {[dict exists $::uxel::registry::cells $name]} {
        return [dict get $::uxel::registry::cells $name]
    }
    if {[string match uxel_* $name]} {
        uxel::fail "cell $name is not in cells/registry.tcl"
    }
    return {}
}

proc uxel::check_registry_edges {name left right} {
    set entry [uxel::registry_entry $name]
    if {$entry eq ""} return
    set want [lrange [dict get $entry edges] 0 end]
    if {[list $left $right] ne $want} {
        uxel::fail "edges '$left $right' of $name differ from the registry's '$want'"
    }
}

proc uxel::check_registry_ports {name ports} {
    set entry [uxel::registry_entry $name]
    if {$entry eq ""} return
    set want [dict get $entry ports]
    if {[catch {lrange $ports 0 end} have] || $have ne [lrange $want 0 end]} {
        uxel::fail "port order '$ports' of $name differs from the registry's '$want'"
    }
}

# ---- Device geometry -------------------------------------------------------

# The kit generator's fingers: each L, 0.38 between fingers (Cnt.f 0.11 +
# Cnt.a 0.16 + Cnt.f 0.11), 0.34 of S/D at each end (0.11 + 0.16 + Cnt.c 0.07),
# a diffusion contact 0.19 from its gate's edge. The span covers the gates and
# the diffusions between them.
proc uxel::finger_span {l nf} {
    return [expr {$nf * $l + ($nf - 1) * 0.38}]
}

# Activ {x1 y1 x2 y2} around channel centre (x, y), before any turn
proc uxel::activ_rect {w l nf x y} {
    set aw [expr {[uxel::finger_span $l $nf] + 2 * 0.34}]
    return [list [expr {$x - $aw / 2.0}] [expr {$y - $w / 2.0}] \
                 [expr {$x + $aw / 2.0}] [expr {$y + $w / 2.0}]]
}

# Span of the gates across the Activ, turned with the device
proc uxel::channel_rect {w l nf x y rot} {
    set span [uxel::finger_span $l $nf]
    if {$rot == 90} {
        return [list [expr {$x - $w / 2.0}] [expr {$y - $span / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $span / 2.0}]]
    }
    return [list [expr {$x - $span / 2.0}] [expr {$y - $w / 2.0}] [expr {$x + $span / 2.0}] [expr {$y + $w / 2.0}]]
}

# ---- Side-edge keep-outs ---------------------------------------------------

# kind: island tgo pact pgate_lv pgate_hv nact_lv nact_hv; edges {left K|H right K|H};
# what names the shape in a message.
proc uxel::check_edges {kind r cw edges {what ""}} {
    lassign $r x1 y1 x2 y2
    foreach side {left right} {
        set e [dict get $edges $side]
        set d [expr {$side eq "left" ? $x1 : $cw - $x2}]
        switch -- $kind {
            island {
                if {$d < $uxel::t::island_edge - 1e-9} {
                    uxel::fail "VDDH NWell island is [uxel::fmt $d] um from the $side edge; the template needs $uxel::t::island_edge um (NW.b1 + the kit's NWell reach)"
                }
                lassign $uxel::t::island_y ylo yhi
                if {$y1 < $ylo - 1e-9 || $y2 > $yhi + 1e-9} {
                    uxel::fail "VDDH NWell island y $y1..$y2 um leaves $ylo..$yhi um (NW.f to the rail ties)"
                }
            }
            tgo {
                if {$d < $uxel::t::tgo_edge - 1e-9} {
                    set of [expr {$what eq "" ? "" : " grown around $what"}]
                    uxel::fail "ThickGateOx$of is [uxel::fmt $d] um from the $side edge; the template needs $uxel::t::tgo_edge um (TGO.e)"
                }
            }
            pact {
                if {$d < $uxel::t::pact_edge - 1e-9} {
                    uxel::fail "P+ device Activ is [uxel::fmt $d] um from the $side edge; the template needs $uxel::t::pact_edge um (pSD.b notch)"
                }
            }
            pgate_lv - pgate_hv {
                set need [dict get $uxel::t::pgate_edge [string range $kind end-1 end]]
                if {$d < $need - 1e-9} {
                    uxel::fail "PMOS gate ($kind) is [uxel::fmt $d] um from the $side edge; the template needs $need um (pSD grown around the gate, pSD.b notch)"
                }
            }
            nact_lv - nact_hv {
                if {$e ne "H"} continue
                lassign [expr {$kind eq "nact_lv" ? $uxel::t::nplus_edge_lv : $uxel::t::nplus_edge_hv}] dmin ylo yhi
                if {$y2 > $ylo && $y1 < $yhi && $d < $dmin - 1e-9} {
                    uxel::fail "N+ Activ ($kind) at y $y1..$y2 um is [uxel::fmt $d] um from the $side H edge; the template needs $dmin um for y $ylo..$yhi (R8)"
                }
            }
            default { uxel::fail "unknown keep-out kind '$kind'" }
        }
    }
}

# Shapes of the layers in the template's edge_keep
proc uxel::check_rect_edges {layer r cw} {
    if {![dict exists $uxel::t::edge_keep $layer]} return
    set keep [dict get $uxel::t::edge_keep $layer]
    lassign $r x1 y1 x2 y2
    foreach {side d} [list left $x1 right [expr {$cw - $x2}]] {
        if {$d < $keep - 1e-9} {
            uxel::fail "$layer at x [uxel::fmt $x1]..[uxel::fmt $x2] um is [uxel::fmt $d] um from the $side edge; the template keeps $keep um"
        }
    }
}

# ---- Rail band -------------------------------------------------------------

# Shapes of the layers in the template's rail_keep stay out of each rail's band,
# where the block's via stacks land (D1). Rails, the VDDH stripe and pins drawn
# across the cell are not checked here.
proc uxel::check_rail_band {layer r} {
    if {![dict exists $uxel::t::rail_keep $layer]} return
    set keep [dict get $uxel::t::rail_keep $layer]
    if {[llength $r] != 4} { uxel::fail "$layer rectangle '$r' is not four numbers" }
    foreach v $r { uxel::check_number "$layer coordinate" $v }
    lassign $r x1 y1 x2 y2
    foreach {net y} $uxel::t::rail_y {
        if {$y1 < $y + $keep - 1e-9 && $y2 > $y - $keep + 1e-9} {
            uxel::fail "$layer at y [uxel::fmt $y1]..[uxel::fmt $y2] um reaches into the band of the $net rail at y $y ([uxel::fmt [expr {$y - $keep}]]..[uxel::fmt [expr {$y + $keep}]] um), where the block's via stacks land; cross the rail below Metal1"
        }
    }
}

# ---- ThickGateOx as Magic grows it -----------------------------------------

# Gap between two rectangles, 0 when they touch or overlap
proc uxel::rect_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc uxel::bloat {r d} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# One hv Activ: + tgo_grow, then widened about its centre to tgo_min where
# narrower (grow-min in the kit's cifout rules)
proc uxel::tgo_shape {r} {
    lassign [uxel::bloat $r $uxel::t::tgo_grow] x1 y1 x2 y2
    set m $uxel::t::tgo_min
    if {$x2 - $x1 < $m - 1e-9} {
        set c [expr {($x1 + $x2) / 2.0}]
        lassign [list [expr {$c - $m / 2.0}] [expr {$c + $m / 2.0}]] x1 x2
    }
    if {$y2 - $y1 < $m - 1e-9} {
        set c [expr {($y1 + $y2) / 2.0}]
        lassign [list [expr {$c - $m / 2.0}] [expr {$c + $m / 2.0}]] y1 y2
    }
    return [list $x1 $y1 $x2 $y2]
}

# hv, lv: lists of {name rect} of Activ. Two grown shapes up to tgo_bridge apart
# are bridged, here by their common bounding box, which covers at least what the
# bridge covers. Magic bridges a gap of exactly 0.86 too (grow 0.43, shrink 0.43).
# Every lv Activ must keep tgo_lv_space from every shape. Returns the grown
# shapes as {name rect}.
proc uxel::check_tgo {hv lv} {
    set shapes {}
    foreach item $hv {
        lassign $item name r
        lappend shapes [list $name [uxel::tgo_shape $r]]
    }
    set grown $shapes
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $i] an a
            lassign [lindex $shapes $j] bn b
            if {[uxel::rect_gap $a $b] > $uxel::t::tgo_bridge + 1e-9} continue
            lassign $a ax1 ay1 ax2 ay2
            lassign $b bx1 by1 bx2 by2
            lappend grown [list "$an+$bn" [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                                               [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]]
        }
    }
    foreach item $lv {
        lassign $item name r
        foreach g $grown {
            lassign $g gn s
            set d [uxel::rect_gap $r $s]
            if {$d < $uxel::t::tgo_lv_space - 1e-9} {
                uxel::fail "lv Activ of $name is [uxel::fmt $d] um from ThickGateOx as Magic grows it around $gn; it needs $uxel::t::tgo_lv_space um (TGO.b, R5)"
            }
        }
    }
    return $grown
}

# The cell's whole ThickGateOx check: lv Activ clear of it, every grown shape
# tgo_edge from both side edges
proc uxel::check_tgo_cell {hv lv cw edges} {
    set grown [uxel::check_tgo $hv $lv]
    foreach g $grown {
        lassign $g name r
        uxel::check_edges tgo $r $cw $edges $name
    }
    return $grown
}

# ---- NWell width and space -------------------------------------------------

# Rectangle a holds b, edges included
proc uxel::contains {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$bx1 >= $ax1 - 1e-9 && $by1 >= $ay1 - 1e-9 && $bx2 <= $ax2 + 1e-9 && $by2 <= $ay2 + 1e-9}]
}

# Middle of each interval between sorted cuts; a single cut is its own middle
proc uxel::middles {cuts} {
    set cuts [lsort -real -unique $cuts]
    if {[llength $cuts] == 1} { return $cuts }
    return [lmap a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] { expr {($a + $b) / 2.0} }]
}

# Rectangle r, which may be a line, lies inside the union of rects: every
# piece of r that the rects' edges cut it into has its middle in one of them
proc uxel::covered {r rects} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach c $rects {
        lassign $c cx1 cy1 cx2 cy2
        foreach v [list $cx1 $cx2] { if {$v > $x1 && $v < $x2} { lappend xs $v } }
        foreach v [list $cy1 $cy2] { if {$v > $y1 && $v < $y2} { lappend ys $v } }
    }
    foreach x [uxel::middles $xs] {
        foreach y [uxel::middles $ys] {
            set in 0
            foreach c $rects {
                if {[uxel::contains $c [list $x $y $x $y]]} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

# shapes: {name rect} of every NWell in the cell, drawn or a device's. All are
# held to nw_min (NW.a, NW.b), which every pair needs whatever its nets, since
# NW.b1 between nets is larger. A shape inside another adds nothing and is left
# out. Shapes that touch or overlap merge, and must meet over nw_min (the
# diagonal of their overlap) even where a third shape widens the joint.
proc uxel::check_nwell {shapes} {
    set min $uxel::t::nw_min
    if {[catch {llength $shapes}]} { uxel::fail "NWell list '$shapes' is not a list" }
    set rects {}
    foreach item $shapes {
        if {[catch {llength $item} n] || $n != 2} { uxel::fail "NWell entry '$item' is not a name and a rectangle" }
        lassign $item name r
        if {[catch {llength $r} n] || $n != 4} { uxel::fail "NWell $name rectangle '$r' is not four numbers" }
        foreach v $r { uxel::check_number "NWell $name coordinate" $v }
        # Device wells come from sums of floats: round to 0.1 nm, so that shapes
        # on one line of the grid compare equal.
        set r [lmap v $r { expr {round($v * 1e4) / 1e4} }]
        lassign $r x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} { uxel::fail "NWell $name rectangle '$r' is empty or reversed" }
        lappend rects $r
    }

    # drop shapes inside another; of two equal shapes the later one
    set n [llength $shapes]
    set kept {}
    for {set i 0} {$i < $n} {incr i} {
        set inside 0
        for {set j 0} {$j < $n} {incr j} {
            if {$j == $i} continue
            set a [lindex $rects $j]
            set b [lindex $rects $i]
            if {[uxel::contains $a $b] && (![uxel::contains $b $a] || $j < $i)} { set inside 1; break }
        }
        if {!$inside} { lappend kept $i }
    }

    # width
    foreach i $kept {
        set name [lindex $shapes $i 0]
        lassign [lindex $rects $i] x1 y1 x2 y2
        set w [expr {min($x2 - $x1, $y2 - $y1)}]
        if {$w < $min - 1e-9} {
            uxel::fail "NWell $name is [uxel::fmt $w] um wide; the template needs nw_min $min um (NW.a)"
        }
    }

    # space and joints, pair by pair
    foreach i $kept {
        foreach j $kept {
            if {$j <= $i} continue
            set an [lindex $shapes $i 0]
            set bn [lindex $shapes $j 0]
            set a [lindex $rects $i]
            set b [lindex $rects $j]
            lassign $a ax1 ay1 ax2 ay2
            lassign $b bx1 by1 bx2 by2
            set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            set gap [uxel::rect_gap $a $b]
            if {$gap > 1e-9} {
                if {$gap >= $min - 1e-9} continue
                # the strip between them, filled by other shapes, joins them
                set strip [list [expr {min(max($ax1, $bx1), min($ax2, $bx2))}] [expr {min(max($ay1, $by1), min($ay2, $by2))}] \
                                [expr {max(max($ax1, $bx1), min($ax2, $bx2))}] [expr {max(max($ay1, $by1), min($ay2, $by2))}]]
                if {[uxel::covered $strip $rects]} continue
                uxel::fail "NWell $an and NWell $bn are [uxel::fmt $gap] um apart; the template needs nw_min $min um (NW.b), or the two must touch"
            }
            set join [expr {hypot(max(0.0, $ox), max(0.0, $oy))}]
            if {$join < $min - 1e-9} {
                uxel::fail "NWell $an and NWell $bn meet over [uxel::fmt $join] um; the template needs nw_min $min um across the joint (NW.a)"
            }
        }
    }
    return [llength $kept]
}
