# tcltest cases for tcl/uxel/gdsdate.tcl: dates zeroed, nothing else changed;
# a garbled, cut or missing file fails.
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
cleanupTests
