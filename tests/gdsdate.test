# ============================================================================
# gdsdate.test: GDS dates zeroed, GDS labels listed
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

cleanupTests
