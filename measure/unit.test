package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure crossing.tcl]
source [file join $root measure curve.tcl]

# I = I0 exp(V/Vs) on the sweep grid of the unit decks
proc unit_exponential {scale slope} {
    set voltages {}
    set currents {}
    for {set k 0} {$k <= 180} {incr k} {
        set v [expr {0.1 + 0.005 * $k}]
        lappend voltages $v
        lappend currents [expr {$scale * exp($v / $slope)}]
    }
    return [list $voltages $currents]
}

proc unit_test_file {name text} {
    set path [makeFile {} $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test current-1 {log interpolation is exact for an unit_exponential} -body {
    lassign [unit_exponential 1e-13 0.08] voltages currents
    format %.6e [unit::current $voltages $currents 0.2123]
} -result [format %.6e [expr {1e-13 * exp(0.2123 / 0.08)}]]

test current-2 {a voltage outside the sweep fails} -body {
    lassign [unit_exponential 1e-13 0.08] voltages currents
    unit::current $voltages $currents 1.2
} -returnCodes error -result {voltage 1.2 outside the sweep}

test current-3 {a current that is not positive fails} -body {
    unit::current {0.1 0.2 0.3} {1e-12 -1e-12 3e-12} 0.15
} -returnCodes error -match glob -result {current is not positive*}

test fall-time-1 {fall time of 2 pF against C Vs / I0 (exp(-Vth/Vs) - exp(-V0/Vs))} -body {
    lassign [unit_exponential 1e-13 0.08] voltages currents
    set expected [expr {2e-12 * 0.08 / 1e-13 * (exp(-0.2 / 0.08) - exp(-0.873 / 0.08))}]
    format %.6f [expr {[unit::fall_time $voltages $currents 2e-12 0.873 0.2] / $expected}]
} -result 1.000000

test fall-time-2 {a threshold between grid points is taken exactly} -body {
    lassign [unit_exponential 1e-13 0.08] voltages currents
    set expected [expr {2e-12 * 0.08 / 1e-13 * (exp(-0.1812 / 0.08) - exp(-0.7857 / 0.08))}]
    format %.6f [expr {[unit::fall_time $voltages $currents 2e-12 0.7857 0.1812] / $expected}]
} -result 1.000000

test fall-time-3 {a start below the threshold fails} -body {
    lassign [unit_exponential 1e-13 0.08] voltages currents
    unit::fall_time $voltages $currents 2e-12 0.2 0.873
} -returnCodes error -match glob -result {start 0.2 V is not above*}

test fall-time-4 {a start beyond the sweep fails} -body {
    lassign [unit_exponential 1e-13 0.08] voltages currents
    unit::fall_time $voltages $currents 2e-12 1.5 0.2
} -returnCodes error -result {voltage 1.5 outside the sweep}

test slope-1 {Vs of an unit_exponential} -body {
    lassign [unit_exponential 1e-13 0.08] voltages currents
    format %.6f [unit::slope_voltage $voltages $currents 0.3]
} -result 0.080000

test slope-2 {a current that falls with voltage fails} -body {
    lassign [unit_exponential 1e-13 -0.08] voltages currents
    unit::slope_voltage $voltages $currents 0.3
} -returnCodes error -match glob -result {current does not rise*}

test read-sweep-1 {sweep voltage and one current a geometry} -body {
    set path [unit_test_file sweep.txt " v-sweep i(vm1) i(vm2)\n 0.1 1e-12 2e-12\n 0.2 3e-12 4e-12\n"]
    unit::read_sweep $path 2
} -result {{0.1 0.2} {{1e-12 3e-12} {2e-12 4e-12}}}

test read-sweep-2 {a missing geometry column fails} -body {
    set path [unit_test_file sweep.txt " v-sweep i(vm1)\n 0.1 1e-12\n 0.2 3e-12\n"]
    unit::read_sweep $path 2
} -returnCodes error -match glob -result {*expected 3 columns*}

test read-sweep-3 {a garbled current fails} -body {
    set path [unit_test_file sweep.txt " v-sweep i(vm1)\n 0.1 1e-12\n 0.2 nan\n"]
    unit::read_sweep $path 1
} -returnCodes error -match glob -result {*not a number*}

test read-sweep-4 {a missing sweep file fails} -body {
    unit::read_sweep [file join [temporaryDirectory] none.txt] 1
} -returnCodes error -match glob -result {*no such file*}

test pair-1 {the pair carries the device current at half the voltage} -body {
    lassign [unit_exponential 1e-13 0.04] voltages currents
    lassign [unit::pair [list $voltages $currents]] doubled same
    format %.6e [unit::current $doubled $same 0.5]
} -result [format %.6e [expr {1e-13 * exp(0.25 / 0.04)}]]

test pair-2 {Vs of the pair is twice that of one device} -body {
    lassign [unit_exponential 1e-13 0.04] voltages currents
    lassign [unit::pair [list $voltages $currents]] doubled same
    format %.6f [unit::slope_voltage $doubled $same 0.6]
} -result 0.080000

test pair-3 {a garbled voltage fails} -body {
    unit::pair {{0.05 x 0.1} {1e-12 2e-12 3e-12}}
} -returnCodes error -result {not a voltage: x}

test pair-4 {a sweep of one point fails} -body {
    unit::pair {{0.05} {1e-12}}
} -returnCodes error -result {sweep is too short}

cleanupTests
