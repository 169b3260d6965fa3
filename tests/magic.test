# tcltest cases that run the layout procedures inside Magic with the kit's magicrc:
# bad input stops the build (exit status 1) with a message that names the value, and a
# valid cell builds, with device places where the kit generator's labels are.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set out [file join $root build tests magic]
file mkdir $out

# Runs one case; returns {status output}.
proc magic_case {name} {
    global root rc out
    set env(UXEL_ROOT) $root
    set ::env(UXEL_ROOT) $root
    set ::env(UXEL_BUILD) $out
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $root tests cases $name.tcl] </dev/null 2>@1} text opts]} {
        set status [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $status]} { set status -1 }
    }
    return [list $status $text]
}
proc fails_with {name pattern} {
    lassign [magic_case $name] status text
    if {$status != 1} { return "status $status" }
    if {![string match "*ERROR: $pattern*" $text]} { return "no message: [string range $text end-300 end]" }
    return ok
}

test magic-1 {unknown device} { fails_with magic_bad_device "*unknown device 'sg13_hv_nfet'*" } ok
test magic-2 {hv L 5 nm under the minimum} { fails_with magic_short_l "*L 0.445 um of sg13_hv_nmos*0.45*" } ok
test magic-3 {cell width not a whole number of sites} { fails_with magic_width "*cell width 8.40 um is no multiple*" } ok
test magic-4 {device off the 5 nm grid} { fails_with magic_offgrid "*y of M1 1.502 um is off the 0.005 um grid*" } ok
test magic-5 {hv N+ Activ too near an H edge} { fails_with magic_hv_edge "*0.855 um from the right H edge*" } ok
test magic-6 {lv Activ inside ThickGateOx as grown} { fails_with magic_lv_in_tgo "*lv Activ of ML*TGO.b*" } ok
test magic-9 {lv Activ near an hv tie drawn as a shape, not a device} { fails_with magic_lv_near_hvtie "*lv Activ of ML*TGO.b*" } ok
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
test magic-8 {a rebuild gives the same GDS bytes (fixed seed, zeroed dates)} {
    set gds [file join $out gds t_good.gds]
    magic_case magic_good
    set f [open $gds rb]; set a [read $f]; close $f
    after 1100
    magic_case magic_good
    set f [open $gds rb]; set b [read $f]; close $f
    list [expr {[string length $a] > 1000}] [string equal $a $b]
} {1 1}
cleanupTests
