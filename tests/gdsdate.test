# ============================================================================
# gdsdate.test: GDS records: dates zeroed, labels listed, boxes added
# ============================================================================
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require uxel

proc rec {type payload} {
    return [binary format SuSu [expr {4 + [string length $payload]}] $type]$payload
}
proc sample {} {
    set d [binary format S12 {126 12 19 20 12 47 126 12 19 20 12 48}]
    return [rec 0x0002 [binary format S 600]][rec 0x0102 $d][rec 0x0206 "lib\0"][rec 0x0502 $d][rec 0x0606 "ab"][rec 0x0700 ""][rec 0x0400 ""]
}
proc put {data} {
    set p [makeFile {} gdsdate.gds]
    set f [open $p wb]; puts -nonewline $f $data; close $f
    return $p
}
proc put2 {data} {
    set p [makeFile {} gdsdate2.gds]
    set f [open $p wb]; puts -nonewline $f $data; close $f
    return $p
}
proc get {p} { set f [open $p rb]; set d [read $f]; close $f; return $d }

# ---- Dates -----------------------------------------------------------------

test gdsdate-1 {dates zeroed, length and other records kept} {
    set p [put [sample]]
    uxel::gds_nodate $p
    set d [get $p]
    list [string length $d] [string equal [string range $d 0 5] [string range [sample] 0 5]] \
        [string first [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}] $d] [string match *lib* $d]
} [list [string length [sample]] 1 10 1]
test gdsdate-2 {a second run changes nothing} {
    set p [put [sample]]
    uxel::gds_nodate $p
    set a [get $p]
    uxel::gds_nodate $p
    string equal $a [get $p]
} 1
test gdsdate-3 {a file cut in a record fails} {
    set p [put [string range [sample] 0 40]]
    list [catch {uxel::gds_nodate $p} e] [string match "*bad record length*" $e]
} {1 1}
test gdsdate-4 {a file with no ENDLIB fails} {
    set s [sample]
    set p [put [string range $s 0 end-4]]
    list [catch {uxel::gds_nodate $p} e] [string match "*no ENDLIB*" $e]
} {1 1}
test gdsdate-5 {a text file fails} {
    set p [put "not a layout at all\n"]
    list [catch {uxel::gds_nodate $p} e] [string match "*no GDS file*" $e]
} {1 1}
test gdsdate-6 {a missing file fails} {
    catch {uxel::gds_nodate [file join [temporaryDirectory] none.gds]}
} 1

# ---- Labels ----------------------------------------------------------------

# A structure with labels {name text ...}; text records as Magic writes them
proc gds_text {s} {
    set xy [binary format I2 {0 0}]
    return [rec 0x0C00 ""][rec 0x0D02 [binary format S 8]][rec 0x1602 [binary format S 25]][rec 0x1003 $xy][rec 0x1906 $s][rec 0x1100 ""]
}
proc gds_struct {name args} {
    set d [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set out [rec 0x0502 $d][rec 0x0606 $name]
    foreach t $args { append out [gds_text $t] }
    return $out[rec 0x0700 ""]
}
proc gds_library {args} {
    set d [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    return [rec 0x0002 [binary format S 600]][rec 0x0102 $d][rec 0x0206 "lib\0"][join $args ""][rec 0x0400 ""]
}

test gdslabel-1 {labels listed with their structures, odd-length names padded} {
    set p [put [gds_library [gds_struct devA "D\0" "S\0"] [gds_struct top "IN" "VSS\0"]]]
    uxel::gds_texts $p
} {{devA D} {devA S} {top IN} {top VSS}}
test gdslabel-2 {top cell labels that are exactly its ports pass} {
    set p [put [gds_library [gds_struct devA] [gds_struct top "IN" "OUT\0" "VSS\0" "VSS\0"]]]
    uxel::check_gds_labels $p top {IN OUT VSS}
} {}
test gdslabel-3 {a label in a device cell fails} {
    set p [put [gds_library [gds_struct devA "G\0"] [gds_struct top "IN" "OUT\0" "VSS\0"]]]
    list [catch {uxel::check_gds_labels $p top {IN OUT VSS}} e] [string match "*label 'G' in cell 'devA'*" $e]
} {1 1}
test gdslabel-4 {a device cell after the top fails too} {
    set p [put [gds_library [gds_struct top "IN" "OUT\0" "VSS\0"] [gds_struct devA "S\0"]]]
    list [catch {uxel::check_gds_labels $p top {IN OUT VSS}} e] [string match "*label 'S' in cell 'devA'*" $e]
} {1 1}
test gdslabel-5 {a top label that is no port fails} {
    set p [put [gds_library [gds_struct top "IN" "OUT\0" "VSS\0" "D0"]]]
    list [catch {uxel::check_gds_labels $p top {IN OUT VSS}} e] [string match "*label 'D0' in top is no port*" $e]
} {1 1}
test gdslabel-6 {a port with no label fails} {
    set p [put [gds_library [gds_struct top "IN" "VSS\0"]]]
    list [catch {uxel::check_gds_labels $p top {IN OUT VSS}} e] [string match "*port OUT has no label*" $e]
} {1 1}
test gdslabel-7 {a STRING outside a TEXT element fails} {
    set d [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set p [put [gds_library [rec 0x0502 $d][rec 0x0606 top][rec 0x1906 IN][rec 0x0700 ""]]]
    list [catch {uxel::gds_texts $p} e] [string match "*STRING outside a TEXT*" $e]
} {1 1}
test gdslabel-8 {a cut file fails} {
    set s [gds_library [gds_struct top "IN"]]
    set p [put [string range $s 0 end-10]]
    catch {uxel::check_gds_labels $p top {IN}}
} 1
test gdslabel-9 {a missing file fails} {
    catch {uxel::gds_texts [file join [temporaryDirectory] none.gds]}
} 1

# ---- Units -----------------------------------------------------------------

# UNITS as Magic writes it (0.001 user unit, 1 nm), and one of 10 nm
proc units {{hex 3E4189374BC6A7F03944B82FA09B5A54}} { return [rec 0x0305 [binary format H* $hex]] }
set units_10nm 3F28F5C28F5C28F63A2AF31DC4611874

test gdsreal-1 {eight-byte reals decoded: 0.001, 1e-9, -2.5, 0.5} {
    lmap h {3E4189374BC6A7F0 3944B82FA09B5A54 C128000000000000 4080000000000000} {
        format %.6g [uxel::gds_real [binary format H* $h]]
    }
} {0.001 1e-09 -2.5 0.5}
test gdsreal-2 {a real of seven bytes fails} {
    list [catch {uxel::gds_real [binary format H* 3E4189374BC6A7]} e] [string match "*of 7 bytes, not 8*" $e]
} {1 1}
test gdsunits-1 {database unit in um from UNITS} {
    set a [uxel::gds_dbu [put [gds_library [units] [gds_struct top]]]]
    set b [uxel::gds_dbu [put [gds_library [units $units_10nm] [gds_struct top]]]]
    list [format %.6g $a] [format %.6g $b]
} {0.001 0.01}
test gdsunits-2 {a file with no UNITS fails} {
    list [catch {uxel::gds_dbu [put [gds_library [gds_struct top]]]} e] [string match "*no UNITS record*" $e]
} {1 1}
test gdsunits-3 {a UNITS record of the wrong length fails} {
    set p [put [gds_library [rec 0x0305 [binary format H* 3E4189374BC6A7F0]] [gds_struct top]]]
    list [catch {uxel::gds_dbu $p} e] [string match "*UNITS record of 12 bytes, not 20*" $e]
} {1 1}

# ---- Boxes -----------------------------------------------------------------

# Every BOUNDARY as {structure layer datatype {xy ...}}
proc boundaries {p} {
    set out {}
    set struct ""
    foreach item [lrange [uxel::gds_records $p] 0 end-1] {
        lassign $item type r
        switch -- [format 0x%04X $type] {
            0x0606 { set struct [string trimright [string range $r 4 end] "\0"] }
            0x0800 { set el [list $struct] }
            0x0D02 - 0x0E02 { if {[info exists el]} { binary scan $r @4S v; lappend el $v } }
            0x1003 { if {[info exists el]} { binary scan $r @4I* v; lappend el $v } }
            0x1100 { if {[info exists el]} { lappend out $el; unset el } }
        }
    }
    return $out
}
set band {{-0.07 1.76 0.55 3.6} {-0.07 3.96 0.55 5.8}}

test gdsbox-1 {boxes land in the top cell only, in nm, closed} {
    set p [put [gds_library [units] [gds_struct devA "D\0"] [gds_struct top "IN"]]]
    uxel::gds_add_boxes $p top 14 0 $band
    boundaries $p
} {{top 14 0 {-70 1760 550 1760 550 3600 -70 3600 -70 1760}} {top 14 0 {-70 3960 550 3960 550 5800 -70 5800 -70 3960}}}
test gdsbox-2 {the file's own unit: 10 nm} {
    set p [put [gds_library [units $units_10nm] [gds_struct top]]]
    uxel::gds_add_boxes $p top 14 0 $band
    boundaries $p
} {{top 14 0 {-7 176 55 176 55 360 -7 360 -7 176}} {top 14 0 {-7 396 55 396 55 580 -7 580 -7 396}}}
test gdsbox-3 {the labels and dates are kept, and a rerun on the same input gives the same bytes} {
    set p [put [gds_library [units] [gds_struct top "IN" "VSS\0"]]]
    uxel::gds_add_boxes $p top 14 0 $band
    set a [get $p]
    set q [put [gds_library [units] [gds_struct top "IN" "VSS\0"]]]
    uxel::gds_add_boxes $q top 14 0 $band
    list [uxel::gds_texts $q] [string equal $a [get $q]]
} {{{top IN} {top VSS}} 1}
test gdsbox-4 {KLayout reads the file and finds the boxes in the top cell} {
    if {![info exists ::env(PYTHON_EXE)]} { return "PYTHON_EXE is not set: KLayout cannot read the GDS" }
    set p [put [gds_library [units] [gds_struct devA] [gds_struct top "IN"]]]
    uxel::gds_add_boxes $p top 14 0 $band
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell("top")
for s in top.shapes(ly.layer(14, 0)).each():
    b = s.bbox()
    print("BOX", *("%.3f" % (v * ly.dbu) for v in (b.left, b.bottom, b.right, b.top)))
print("DEVA", ly.cell("devA").shapes(ly.layer(14, 0)).size())
}
    set out {}
    foreach line [split [exec $::env(PYTHON_EXE) -c $py $p] \n] {
        if {[lindex $line 0] eq "BOX"} { lappend out [lmap v [lrange $line 1 4] {uxel::fmt $v}] }
        if {[lindex $line 0] eq "DEVA"} { lappend out $line }
    }
    set out
} {{-0.07 1.76 0.55 3.6} {-0.07 3.96 0.55 5.8} {DEVA 0}}
test gdsbox-5 {a reversed box fails} {
    set p [put [gds_library [units] [gds_struct top]]]
    list [catch {uxel::gds_add_boxes $p top 14 0 {{0.55 1.76 -0.07 3.6}}} e] [string match "*box '0.55 1.76 -0.07 3.6' is reversed or empty*" $e]
} {1 1}
test gdsbox-6 {an empty box fails} {
    set p [put [gds_library [units] [gds_struct top]]]
    list [catch {uxel::gds_add_boxes $p top 14 0 {{0 1.76 0.48 1.76}}} e] [string match "*reversed or empty*" $e]
} {1 1}
test gdsbox-7 {a box off the 5 nm grid fails} {
    set p [put [gds_library [units] [gds_struct top]]]
    list [catch {uxel::gds_add_boxes $p top 14 0 {{-0.072 1.76 0.55 3.6}}} e] [string match "*-0.072 um is off the 0.005 um grid*" $e]
} {1 1}
test gdsbox-8 {a box off the file's database unit fails} {
    set p [put [gds_library [units $units_10nm] [gds_struct top]]]
    list [catch {uxel::gds_add_boxes $p top 14 0 {{-0.075 1.76 0.55 3.6}}} e] [string match "*-0.075 um is off the 0.01 um database unit*" $e]
} {1 1}
test gdsbox-9 {a box of three numbers, a box of text and no boxes fail} {
    set p [put [gds_library [units] [gds_struct top]]]
    set r {}
    foreach boxes {{{0 1.76 0.48}} {{0 1.76 x 3.6}} {}} {
        lappend r [catch {uxel::gds_add_boxes $p top 14 0 $boxes} e]
    }
    list $r [get $p] [string equal [get $p] [gds_library [units] [gds_struct top]]]
} [list {1 1 1} [gds_library [units] [gds_struct top]] 1]
test gdsbox-10 {a layer or datatype out of range fails} {
    set p [put [gds_library [units] [gds_struct top]]]
    list [catch {uxel::gds_add_boxes $p top 256 0 $band} e] [string match "*GDS layer '256'*" $e] \
         [catch {uxel::gds_add_boxes $p top 14 -1 $band} e] [string match "*GDS datatype '-1'*" $e]
} {1 1 1 1}
test gdsbox-11 {no structure of that name fails, and so do two} {
    set p [put [gds_library [units] [gds_struct devA]]]
    set q [put2 [gds_library [units] [gds_struct top] [gds_struct top]]]
    list [catch {uxel::gds_add_boxes $p top 14 0 $band} e] [string match "*0 structures named 'top', not one*" $e] \
         [catch {uxel::gds_add_boxes $q top 14 0 $band} e] [string match "*2 structures named 'top', not one*" $e]
} {1 1 1 1}
test gdsbox-12 {a missing, a text and a cut file fail} {
    set r {}
    lappend r [catch {uxel::gds_add_boxes [file join [temporaryDirectory] none.gds] top 14 0 $band}]
    set p [put "not a layout at all\n"]
    lappend r [catch {uxel::gds_add_boxes $p top 14 0 $band} e] [string match "*no GDS file*" $e]
    set p [put [string range [gds_library [units] [gds_struct top]] 0 end-10]]
    lappend r [catch {uxel::gds_add_boxes $p top 14 0 $band} e] [string match "*bad record length*" $e]
} {1 1 1 1 1}

cleanupTests
