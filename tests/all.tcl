package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv
set totals {0 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 totals totals
    # counts are running totals, so the last call holds them all
    set totals [list $numTests(Passed) $numTests(Failed)]
}
runAllTests
puts "tcl: [lindex $totals 0] passed, [lindex $totals 1] failed"
if {[lindex $totals 1] > 0 || [lindex $totals 0] == 0} {
    exit 1
}
