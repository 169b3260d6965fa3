# ============================================================================
# all.tcl: runs every tests/*.test in one process
# ============================================================================

# Exit 1 if any case failed or any test file could not be read to its end ("Test
# file error"). Test bodies run at global scope, so the runner keeps its own names
# in namespace uxel_all.
package require tcltest 2
namespace eval uxel_all {
    variable here [file dirname [file normalize [info script]]]
    variable tmp [file join $here .. build tests tmp]
    variable out [file join $tmp tcltest.out]
    variable failed 0
}
file mkdir $uxel_all::tmp
# tcltest appends to its -outfile: start each run with an empty one.
close [open $uxel_all::out w]
tcltest::configure -testdir $uxel_all::here -tmpdir $uxel_all::tmp -singleproc 1 \
    -outfile $uxel_all::out {*}$argv
# numTests holds the running totals of this one process: keep the largest count seen.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set uxel_all::failed [expr {max($uxel_all::failed, $numTests(Failed))}]
}
tcltest::runAllTests
tcltest::configure -outfile stdout
set uxel_all::f [open $uxel_all::out r]
set uxel_all::text [read $uxel_all::f]
close $uxel_all::f
puts -nonewline $uxel_all::text
set uxel_all::broken [regexp -all -line {^Test file error:} $uxel_all::text]
if {$uxel_all::failed > 0 || $uxel_all::broken > 0} {
    puts "tcltest: $uxel_all::failed failed, $uxel_all::broken test files broken"
    exit 1
}
