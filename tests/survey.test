# ============================================================================
# survey.test: the kit edge survey, the template and library.abuts
# ============================================================================
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tech uxel_template.tcl]

set survey_python $env(PYTHON_EXE)
set survey_script [file join $root tech edge_survey.py]
set survey_table  [file join $root tech kit_edges.txt]
set survey_tmp    [file join $root build tests survey]
set survey_kit    [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
file delete -force $survey_tmp
file mkdir $survey_tmp

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} e]} { return "no error" }
    if {![string match $pattern $e]} { return "wrong error: $e" }
    return ok
}

# ---- Running the survey ----------------------------------------------------

# Exit status and output of a Python script
proc run_python {args} {
    if {[catch {exec env PDK_ROOT=$::survey_kit $::survey_python {*}$args 2>@1} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        regsub {\n?child process exited abnormally$} $out {} out
        return [list [lindex $code 2] $out]
    }
    return [list 0 $out]
}

# GDS of a case file in tests/cases, written into build/tests/survey
proc case_gds {name} {
    set gds [file join $::survey_tmp $name.gds]
    lassign [run_python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = None
for number, line in enumerate(open(sys.argv[1]), 1):
    words = line.split()
    if not words or words[0].startswith("#"):
        continue
    if words[0] == "cell":
        cell = layout.create_cell(words[1])
        continue
    layer, datatype = (int(v) for v in words[1].split("/"))
    values = [float(v) for v in words[2:]]
    shapes = cell.shapes(layout.layer(layer, datatype))
    if words[0] == "box":
        shapes.insert(db.DBox(*values))
    elif words[0] == "poly":
        shapes.insert(db.DPolygon([db.DPoint(x, y) for x, y in zip(values[0::2], values[1::2])]))
    else:
        sys.exit(f"{sys.argv[1]}:{number}: unknown line")
layout.write(sys.argv[2])
} [file join $::cases $name.txt] $gds] code out
    if {$code != 0} { error "case $name: $out" }
    return $gds
}

# Exit status and table (or message) of a survey of GDS
proc survey {gds args} {
    set table [file join $::survey_tmp [file rootname [file tail $gds]].txt]
    file delete $table
    lassign [run_python $::survey_script $table --gds $gds {*}$args] code out
    if {$code != 0} { return [list $code $out] }
    set f [open $table r]
    set text [read $f]
    close $f
    return [list 0 $text]
}

# Rows of one kind (band, widest) and layer of a table: the words after the layer
proc rows {text kind layer} {
    set result {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq $kind && [lindex $words 1] eq $layer} {
            lappend result [lrange $words 2 end]
        }
    }
    return $result
}

# Bands of a case's survey on one layer, {y_from y_to reach cells...} each
proc case_bands {name layer args} {
    lassign [survey [case_gds $name] {*}$args] code text
    if {$code != 0} { error "survey of $name: $text" }
    return [rows $text band $layer]
}

# ---- Survey on hand-made cells ---------------------------------------------

test survey-1 {a shape just past, one on and one just inside an edge; a cell without boundary is left out} {
    case_bands survey_edges Metal1
} {{1.000 1.200 0.005 past:R} {2.000 2.200 -0.005 inside:L} {3.000 3.200 0.000 flush:R}}

test survey-2 {a shape 0.700 um inside is seen, one 0.705 um inside is not} {
    case_bands survey_window Metal1
} {{1.000 1.200 -0.700 seen:LR}}

test survey-3 {the wider of two cells is picked and named, written first} {
    lassign [survey [case_gds survey_order_ab]] code text
    list $code [rows $text band Metal1] [rows $text widest Metal1]
} {0 {{1.000 2.000 0.200 wide:R}} {{0.200 wide:R}}}

test survey-4 {the wider of two cells is picked and named, written last} {
    lassign [survey [case_gds survey_order_ba]] code text
    list $code [rows $text band Metal1] [rows $text widest Metal1]
} {0 {{1.000 2.000 0.200 wide:R}} {{0.200 wide:R}}}

test survey-5 {shapes on both sides: equal reach names both, else the greater side} {
    case_bands survey_sides Metal1
} {{1.000 1.200 0.050 both:LR} {2.000 2.200 0.080 righter:R} {3.000 3.200 0.080 lefter:L}}

test survey-6 {bands split where the reach changes, along a polygon's steps} {
    case_bands survey_steps Metal1
} {{1.000 2.000 0.100 stair:R} {2.000 2.500 0.050 other:R} {2.500 3.000 -0.300 stair:R}}

test survey-7 {each layer by the kit's name} {
    lassign [survey [case_gds survey_steps]] code text
    list [rows $text band GatPoly] [rows $text widest GatPoly]
} {{{1.200 1.500 0.020 gate:L}} {{0.020 gate:L}}}

test survey-8 {only the layers asked for} {
    lassign [survey [case_gds survey_steps] --layers GatPoly] code text
    list $code [llength [rows $text band Metal1]] [llength [rows $text band GatPoly]]
} {0 0 1}

test survey-9 {a missing GDS fails} {
    survey [file join $survey_tmp nosuch.gds]
} [list 1 "edge_survey: GDS [file join $survey_tmp nosuch.gds] does not exist"]

test survey-10 {a garbled GDS fails} -body {
    set gds [file join $survey_tmp garbled.gds]
    set f [open $gds wb]
    puts -nonewline $f "\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02garbled"
    close $f
    survey $gds
} -match glob -result "1 {edge_survey: GDS * does not read: *}"

test survey-11 {a GDS cut short fails} -body {
    set whole [case_gds survey_steps]
    set gds [file join $survey_tmp cut.gds]
    set f [open $whole rb]
    set data [read $f]
    close $f
    set f [open $gds wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    survey $gds
} -match glob -result "1 {edge_survey: GDS * does not read: *}"

test survey-12 {no cell with a boundary fails} -body {
    survey [case_gds survey_noboundary]
} -match glob -result "1 {edge_survey: GDS * no cell has a boundary (prBoundary.boundary 189/4)}"

test survey-13 {a boundary that is not a rectangle fails} {
    survey [case_gds survey_notrect]
} {1 {edge_survey: cell ell: its boundary is not one rectangle}}

test survey-14 {an unknown layer name fails} -body {
    survey [case_gds survey_edges] --layers Metal1,Metal9
} -match glob -result "1 {edge_survey: unknown layer name Metal9: the kit's drawing layers are Activ *}"

test survey-15 {the committed table says where it comes from} {
    set f [open $survey_table r]
    set first [gets $f]
    close $f
    set first
} {# Generated by tech/edge_survey.py from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds; do not edit.}

# ---- The template against the committed survey -----------------------------

# Rules from the kit's deck defaults; a missing key or file fails
proc kit_rules {args} {
    set path [file join $::survey_kit ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set script {
import json, sys
rules = json.load(open(sys.argv[1]))["drc_rules"]
print(" ".join(f"{key} {rules[key]}" for key in sys.argv[2:]))
}
    if {[catch {exec python3 -c $script $path {*}$args 2>@1} out]} { error "kit rules from $path: $out" }
    return $out
}
set rule [kit_rules NW_a NW_b NW_b1 NW_d NW_d1 pSD_b M1_b Gat_b Act_b Cnt_b Mn_b V1_b Vn_b]

# Bands of the committed table: layer -> {y_from y_to reach}
proc table_bands {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] ne "band"} continue
        lassign $words kind layer y0 y1 reach
        foreach v [list $y0 $y1 $reach] {
            if {![string is double -strict $v]} { error "$path: garbled line '$line'" }
        }
        dict lappend result $layer [list $y0 $y1 $reach]
    }
    if {![dict exists $result NWell] || ![dict exists $result pSD]} { error "$path has no NWell or pSD bands" }
    return $result
}
set kit [table_bands $survey_table]
proc kit_bands {layer} { if {[dict exists $::kit $layer]} { dict get $::kit $layer } }

# Failures of one predicate, empty when it holds: each names the band
proc short {what need have band} {
    if {$have < $need - 1e-9} { return [list "$what [format %g $have] < [format %g $need] (band $band)"] }
}

# Kit-row bands where a uxel cell's own shape on the layer meets the edge and
# merges: Metal1 rails and Activ ties at both rails, tie Cont (on the kit's
# pitch), and the VSS tie's pSD, which Magic bloats 0.03 around its Activ.
set rail_band [dict create \
    Metal1 [list 0 [expr {$uxel::t::rail_w / 2}] $uxel::t::row_h [expr {$uxel::t::rail_w / 2}]] \
    Activ  [list 0 [expr {$uxel::t::tie_h / 2}] $uxel::t::row_h [expr {$uxel::t::tie_h / 2}]] \
    Cont   [list 0 [expr {$uxel::t::cont / 2}] $uxel::t::row_h [expr {$uxel::t::cont / 2}]] \
    pSD    [list 0 [expr {$uxel::t::tie_h / 2 + 0.03}]]]

proc in_rail_band {layer band} {
    if {![dict exists $::rail_band $layer]} { return 0 }
    lassign $band y0 y1
    foreach {y half} [dict get $::rail_band $layer] {
        if {$y0 >= $y - $half - 1e-9 && $y1 <= $y + $half + 1e-9} { return 1 }
    }
    return 0
}

proc nwell_reach {value} {
    set out {}
    foreach band [kit_bands NWell] { lappend out {*}[short kit_nw_reach [lindex $band 2] $value $band] }
    return $out
}

proc psd_reach {value} {
    set out {}
    foreach band [kit_bands pSD] {
        if {[in_rail_band pSD $band]} continue
        lappend out {*}[short kit_psd_reach [lindex $band 2] $value $band]
    }
    return $out
}

proc psd_back {value} {
    set out {}
    foreach band [kit_bands pSD] {
        if {[in_rail_band pSD $band]} continue
        lappend out {*}[short psd_back [expr {[dict get $::rule pSD_b] + [lindex $band 2]}] $value $band]
    }
    return $out
}

proc island_edge {value} {
    set out {}
    foreach band [kit_bands NWell] {
        lappend out {*}[short island_edge [expr {[dict get $::rule NW_b1] + [lindex $band 2]}] $value $band]
    }
    return $out
}

# N+ keep-out {distance y_from y_to} against NWell within the rule of the edge,
# in the lower kit row and in the upper one, mirrored about the row boundary
proc nplus_edge {keep space} {
    lassign $keep distance low high
    set out {}
    foreach band [kit_bands NWell] {
        lassign $band y0 y1 reach
        if {$space + $reach <= 0} continue
        lappend out {*}[short "N+ distance" [expr {$space + $reach}] $distance $band]
        set mirror [list [expr {$uxel::t::site_h - $y1}] [expr {$uxel::t::site_h - $y0}]]
        foreach {b0 b1} [concat [list $y0 $y1] $mirror] {
            set from [expr {$b0 - $space}]
            set to   [expr {$b1 + $space}]
            if {$low > $from + 1e-9 || $high < $to - 1e-9} {
                lappend out "N+ y [format %g $low]..[format %g $high] misses [format %g $from]..[format %g $to] (band $band)"
            }
        }
    }
    return $out
}

# A shape kept KEEP from the edge against every kit band of LAYER outside the
# rail bands, and, where the keep is the layer's own, against a uxel cell
# keeping the same (any flip): SELF is the rule that pair must hold.
proc edge_keep {layer keep space {self ""}} {
    set out {}
    foreach band [kit_bands $layer] {
        if {[in_rail_band $layer $band]} continue
        lappend out {*}[short "$layer space" $space [expr {$keep - [lindex $band 2]}] $band]
    }
    if {$self ne ""} { lappend out {*}[short "$layer space to a uxel cell" $self [expr {2 * $keep}] self] }
    return $out
}

proc keep {type} { dict get $uxel::t::edge_keep $type }
set activ_keep [tcl::mathfunc::min {*}[lmap t {ndiff pdiff psd nsd hvnsd hvpsd} { keep $t }]]
set lower 0.005

test template-1 {kit_nw_reach covers every NWell band} { nwell_reach $uxel::t::kit_nw_reach } {}
test template-1a {kit_nw_reach 0.005 smaller fails} { expr {[nwell_reach [expr {$uxel::t::kit_nw_reach - $lower}]] ne ""} } 1

test template-2 {kit_psd_reach covers every pSD band off the VSS tie} { psd_reach $uxel::t::kit_psd_reach } {}
test template-2a {kit_psd_reach 0.005 smaller fails} { expr {[psd_reach [expr {$uxel::t::kit_psd_reach - $lower}]] ne ""} } 1

test template-3 {psd_back is pSD.b past every pSD band off the VSS tie} { psd_back $uxel::t::psd_back } {}
test template-3a {psd_back 0.005 smaller fails} { expr {[psd_back [expr {$uxel::t::psd_back - $lower}]] ne ""} } 1

test template-4 {island_edge is NW.b1 past every NWell band} { island_edge $uxel::t::island_edge } {}
test template-4a {island_edge 0.005 smaller fails} { expr {[island_edge [expr {$uxel::t::island_edge - $lower}]] ne ""} } 1

test template-5 {nplus_edge_lv: NW.d past every NWell band, over its rows widened by NW.d} {
    nplus_edge $uxel::t::nplus_edge_lv [dict get $rule NW_d]
} {}
test template-5a {nplus_edge_lv's distance 0.005 smaller fails} {
    lassign $uxel::t::nplus_edge_lv d y0 y1
    expr {[nplus_edge [list [expr {$d - $lower}] $y0 $y1] [dict get $rule NW_d]] ne ""}
} 1

test template-6 {nplus_edge_hv: NW.d1 past every NWell band, over its rows widened by NW.d1} {
    nplus_edge $uxel::t::nplus_edge_hv [dict get $rule NW_d1]
} {}
test template-6a {nplus_edge_hv's distance 0.005 smaller fails} {
    lassign $uxel::t::nplus_edge_hv d y0 y1
    expr {[nplus_edge [list [expr {$d - $lower}] $y0 $y1] [dict get $rule NW_d1]] ne ""}
} 1
test template-6b {nplus_edge_hv's y range 0.005 shorter at either end fails} {
    lassign $uxel::t::nplus_edge_hv d y0 y1
    list [expr {[nplus_edge [list $d [expr {$y0 + $lower}] $y1] [dict get $rule NW_d1]] ne ""}] \
         [expr {[nplus_edge [list $d $y0 [expr {$y1 - $lower}]] [dict get $rule NW_d1]] ne ""}]
} {1 1}

test template-7 {Metal1 keep and the kit's inset hold M1.b} { edge_keep Metal1 [keep metal1] [dict get $rule M1_b] [dict get $rule M1_b] } {}
test template-7a {Metal1 keep 0.005 smaller fails} {
    expr {[edge_keep Metal1 [expr {[keep metal1] - $lower}] [dict get $rule M1_b] [dict get $rule M1_b]] ne ""}
} 1

test template-8 {GatPoly keep and the kit's inset hold Gat.b} { edge_keep GatPoly [keep poly] [dict get $rule Gat_b] [dict get $rule Gat_b] } {}
test template-8a {GatPoly keep 0.005 smaller fails} {
    expr {[edge_keep GatPoly [expr {[keep poly] - $lower}] [dict get $rule Gat_b] [dict get $rule Gat_b]] ne ""}
} 1

test template-9 {Activ keep (the least of the diffusion types) and the kit's inset hold Act.b} {
    edge_keep Activ $activ_keep [dict get $rule Act_b] [dict get $rule Act_b]
} {}
test template-9a {Activ keep 0.005 smaller fails} {
    expr {[edge_keep Activ [expr {$activ_keep - $lower}] [dict get $rule Act_b] [dict get $rule Act_b]] ne ""}
} 1

test template-10 {Metal2 keep and the kit's inset hold M2.b} { edge_keep Metal2 [keep metal2] [dict get $rule Mn_b] [dict get $rule Mn_b] } {}
test template-10a {Metal2 keep 0.005 smaller fails} {
    expr {[edge_keep Metal2 [expr {[keep metal2] - $lower}] [dict get $rule Mn_b] [dict get $rule Mn_b]] ne ""}
} 1

# via1 is Magic's contact area, the cut's Metal2 pad: the cut lies inside it,
# and two pads hold M2.b.
test template-11 {Via1 keep and the kit's inset hold V1.b} { edge_keep Via1 [keep via1] [dict get $rule V1_b] [dict get $rule Mn_b] } {}
test template-11a {Via1 keep 0.005 smaller fails} {
    expr {[edge_keep Via1 [expr {[keep via1] - $lower}] [dict get $rule V1_b] [dict get $rule Mn_b]] ne ""}
} 1

# The template keeps Cont only through its GatPoly and Activ: a Cont at the
# edge must hold Cnt.b on the kit's inset alone.
test template-12 {Cont at the edge and the kit's inset hold Cnt.b} { edge_keep Cont 0 [dict get $rule Cnt_b] } {}
test template-12a {Cont 0.005 past the edge fails} { expr {[edge_keep Cont [expr {-$lower}] [dict get $rule Cnt_b]] ne ""} } 1

test template-13 {the predicates read bands: a band just past a number fails, naming it} {
    set saved $kit
    dict lappend kit NWell {1.750 4.170 0.305}
    set out [nwell_reach $uxel::t::kit_nw_reach]
    set kit $saved
    set out
} {{kit_nw_reach 0.3 < 0.305 (band 1.750 4.170 0.305)}}

test template-14 {a band in a rail band is left out, one 0.005 beyond it is not} {
    list [in_rail_band pSD {-0.180 0.180 0.300}] [in_rail_band pSD {-0.180 0.185 0.300}] \
         [in_rail_band pSD {3.600 3.960 0.300}] \
         [in_rail_band Metal1 {3.560 4.000 0.000}] [in_rail_band Metal1 {3.555 4.000 0.000}] \
         [in_rail_band Activ {-0.150 0.150 0.000}] [in_rail_band Activ {-0.150 0.155 0.000}] \
         [in_rail_band GatPoly {-0.050 0.050 0.000}]
} {1 0 0 1 0 1 0 0}

test template-15 {a garbled table fails} -body {
    set path [file join $survey_tmp garbled_table.txt]
    set f [open $path w]
    puts $f "band   NWell   1.750   x.170   0.300  sg13g2_dlhq_1:R"
    close $f
    fails {table_bands $path} "*garbled line*"
} -result ok

test template-16 {a table without NWell or pSD fails} -body {
    set path [file join $survey_tmp empty_table.txt]
    close [open $path w]
    fails {table_bands $path} "*has no NWell or pSD bands"
} -result ok

test template-17 {a missing rule fails} { fails {kit_rules M1_b NoSuchRule} "*NoSuchRule*" } ok

# The kit's cells draw no Metal3 or Via2, so these two keeps answer to a uxel
# neighbour (any flip) only. Magic's via2 area is the cut's Metal2 and Metal3 pad.
test template-18 {Metal3 keep holds M3.b} { edge_keep Metal3 [keep metal3] [dict get $rule Mn_b] [dict get $rule Mn_b] } {}
test template-18a {Metal3 keep 0.005 smaller fails} {
    expr {[edge_keep Metal3 [expr {[keep metal3] - $lower}] [dict get $rule Mn_b] [dict get $rule Mn_b]] ne ""}
} 1
test template-19 {Via2 keep holds V2.b} { edge_keep Via2 [keep via2] [dict get $rule Vn_b] [dict get $rule Mn_b] } {}
test template-19a {Via2 keep 0.005 smaller fails} {
    expr {[edge_keep Via2 [expr {[keep via2] - $lower}] [dict get $rule Vn_b] [dict get $rule Mn_b]] ne ""}
} 1

test template-20 {nw_min is the deck's NW.a and NW.b} {
    list [expr {abs($uxel::t::nw_min - [dict get $rule NW_a]) < 1e-9}] [expr {abs($uxel::t::nw_min - [dict get $rule NW_b]) < 1e-9}]
} {1 1}

# ---- library.abuts ---------------------------------------------------------

# Every band where a layer reaches past or to the edge names the cells that
# give its reach. Where at most four cells tie, all must be listed; where more
# tie (Activ and Metal1 at the rails, every kit cell), two of them stand for all.
set abuts_required {sg13g2_inv_1 sg13g2_dfrbpq_1 sg13g2_fill_1}
set abuts_most_ties 4
set abuts_most_cells 15

proc toml_abuts {path} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    print(" ".join(tomllib.load(f)["library"]["abuts"]))
}
    if {[catch {exec python3 -c $script $path 2>@1} out]} { error "signoff configuration $path: $out" }
    return $out
}

# Cells of each band reaching past or to the edge: {layer band {cell ...}}, where
# all stands for every kit cell
proc reaching {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set result {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] ne "band" || [lindex $words 4] < -1e-9} continue
        set cells [lmap w [lrange $words 5 end] { lindex [split $w :] 0 }]
        lappend result [list [lindex $words 1] [lrange $words 2 4] $cells]
    }
    return $result
}

# Missing and unexplained cells of an abuts list against the survey
proc abuts_faults {abuts bands} {
    set out {}
    set explained $::abuts_required
    foreach entry $bands {
        lassign $entry layer band cells
        if {$cells eq "all" || [llength $cells] > $::abuts_most_ties} {
            set named [expr {$cells eq "all" ? [llength $abuts] : [llength [lmap c $cells { if {$c in $abuts} { set c } else continue }]]}]
            if {$named < 2} { lappend out "$layer $band: fewer than two of its cells are listed" }
            continue
        }
        foreach cell $cells {
            lappend explained $cell
            if {$cell ni $abuts} { lappend out "$layer $band: $cell is missing" }
        }
    }
    foreach cell $::abuts_required { if {$cell ni $abuts} { lappend out "$cell is missing" } }
    foreach cell $abuts { if {$cell ni $explained} { lappend out "$cell gives no band its reach" } }
    if {[llength $abuts] > $::abuts_most_cells} { lappend out "[llength $abuts] kit cells, more than $::abuts_most_cells" }
    return $out
}

set abuts_bands [reaching $survey_table]
set abuts [toml_abuts [file join $root signoff uxel.toml]]

test abuts-1 {library.abuts names the survey's widest cells and the three asked for, no others} {
    abuts_faults $abuts $abuts_bands
} {}

test abuts-2 {a cell of the survey left out of the list fails} {
    abuts_faults [lsearch -all -inline -not -exact $abuts sg13g2_decap_4] $abuts_bands
} {{pSD 1.760 3.600 0.160: sg13g2_decap_4 is missing}}

test abuts-3 {one of the three asked for left out fails} {
    abuts_faults [lsearch -all -inline -not -exact $abuts sg13g2_fill_1] $abuts_bands
} {{sg13g2_fill_1 is missing}}

test abuts-4 {a cell the survey does not give fails} {
    abuts_faults [concat $abuts sg13g2_and2_1] $abuts_bands
} {{sg13g2_and2_1 gives no band its reach}}

test abuts-5 {a band where many cells tie needs two of them listed} {
    abuts_faults {a b} {{Activ {0 1 0.000} {x y z u v}}}
} {{Activ 0 1 0.000: fewer than two of its cells are listed} {sg13g2_inv_1 is missing} {sg13g2_dfrbpq_1 is missing} {sg13g2_fill_1 is missing} {a gives no band its reach} {b gives no band its reach}}

test abuts-6 {a list one cell past the largest count fails} {
    set many [concat $abuts [lrange {sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2} 0 [expr {$abuts_most_cells - [llength $abuts]}]]]
    list [llength $many] [lindex [abuts_faults $many $abuts_bands] end]
} {16 {16 kit cells, more than 15}}

test abuts-7 {a garbled configuration fails} -body {
    set path [file join $survey_tmp garbled.toml]
    set f [open $path w]
    puts $f {[library}
    close $f
    fails {toml_abuts $path} "*signoff configuration*"
} -result ok

cleanupTests
