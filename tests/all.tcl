# Runs every tests/*.test in one process; exits 1 if any case failed or any test
# file could not be read to its end ("Test file error").
package require tcltest 2
set here [file dirname [file normalize [info script]]]
set tmp [file join $here .. build tests tmp]
file mkdir $tmp
set log [file join $tmp tcltest.out]
# tcltest appends to its -outfile: start each run with an empty one.
close [open $log w]
tcltest::configure -testdir $here -tmpdir $tmp -singleproc 1 -outfile $log {*}$argv
set ::uxel_failed 0
# numTests holds the running totals of this one process: keep the largest count seen.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::uxel_failed [expr {max($::uxel_failed, $numTests(Failed))}]
}
tcltest::runAllTests
tcltest::configure -outfile stdout
set f [open $log r]
set text [read $f]
close $f
puts -nonewline $text
set broken [regexp -all -line {^Test file error:} $text]
if {$::uxel_failed > 0 || $broken > 0} {
    puts "tcltest: $::uxel_failed failed, $broken test files broken"
    exit 1
}
