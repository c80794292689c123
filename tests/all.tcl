package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set totals {0 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 totals totals
    # counts are running totals, so the last call holds them all
    set totals [list $numTests(Passed) $numTests(Failed)]
}

# the logic tests here, the measurement code's tests beside it
set passed 0
set failed 0
foreach folder [list [file join $root tests] [file join $root measure]] {
    configure -testdir $folder {*}$argv
    runAllTests
    incr passed [lindex $totals 0]
    incr failed [lindex $totals 1]
    set totals {0 0}
}
puts "tcl: $passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
