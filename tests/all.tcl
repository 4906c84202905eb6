# Run every tests/*.test, then print the totals as the last line

package require tcltest

tcltest::configure -testdir [file dirname [file normalize [info script]]] -file *.test {*}$argv

# runAllTests clears its counters before it returns
set totals {0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}

set troubled [tcltest::runAllTests]
lassign $totals passed failed

# A test file that stopped with an error counts as one failure.
if {$troubled && $failed == 0} {
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
