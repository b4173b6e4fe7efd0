#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# all.tcl  runs every test file and sums the results
#------------------------------------------------------------------------------

package require tcltest

#---- totals

# runAllTests resets its counts as it prints them, so the hook copies them
# first. A file that stops with an error runs no further tests, so it counts
# as one failure. Its list is a local of runAllTests, two levels up.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    if {[uplevel 2 {info exists testFileFailures}]} {
        incr ::failed [llength [uplevel 2 {set testFileFailures}]]
    }
}

#---- run

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv
tcltest::runAllTests

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
