# Runs every tests/*.test in one process; exits 1 if any case failed.
package require tcltest 2
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set ::uxel_failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::uxel_failed $numTests(Failed)
}
tcltest::runAllTests
if {$::uxel_failed > 0} { puts "tcltest: $::uxel_failed failed"; exit 1 }
