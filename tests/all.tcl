# Run every tests/*.test, then print the totals as the last line

package require tcltest

tcltest::configure -testdir [file dirname [file normalize [info script]]] -file *.test {*}$argv

# listed misses of this run, recorded by tests/listed.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
set listed_path [file join $root build tests listed-misses.txt]
file delete $listed_path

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
# every listed miss needs its pending row
set listed {}
if {[file exists $listed_path]} {
    set channel [open $listed_path]
    set listed [lsort -unique [split [string trim [read $channel]] \n]]
    close $channel
}
set channel [open [file join $root signoff pending]]
set pending [read $channel]
close $channel
foreach name $listed {
    if {![regexp -line "^zantrim:\\S+:[string map {. \\.} $name]\\s" $pending]} {
        puts "listed miss $name has no row zantrim:AREA:$name in signoff/pending"
        incr failed
    }
}
if {[llength $listed]} {
    puts "[llength $listed] listed misses: [join $listed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
