# Runs every tests/*.test in one process; exits 1 if any case failed.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests tmp]
tcltest::configure -testdir $here -tmpdir [file join $here .. build tests tmp] -singleproc 1 {*}$argv
set ::uxel_failed 0
# numTests holds the running totals of this one process: keep the largest count seen.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::uxel_failed [expr {max($::uxel_failed, $numTests(Failed))}]
}
tcltest::runAllTests
if {$::uxel_failed > 0} { puts "tcltest: $::uxel_failed failed"; exit 1 }
