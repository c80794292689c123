package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] node.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test node-codes {r, 3r/4 and r/2 for a multiple of 4} -body {
    node::codes 440
} -result {440 330 220}

test node-codes-odd {r that is not a multiple of 4 is refused} -body {
    node::codes 441
} -returnCodes error -match glob -result {r must be a multiple of 4*}

test node-codes-garbled {a garbled r is refused} -body {
    node::codes 4x0
} -returnCodes error -match glob -result {r must be*}

# 100 counts at select 7 reach the target of 3200 at select 2, 1600 at select 6
test node-select {widest select whose count stays above the target} -body {
    list [node::select_for 100 3200] [node::select_for 3300 3200] [node::select_for 1 3200] \
        [node::select_for 1600 3200]
} -result {2 7 0 6}

test node-select-garbled {a count that is not a number fails} -body {
    node::select_for abc 3200
} -returnCodes error -match glob -result {count at select 7 must be positive*}

test node-crossing {a ramp crosses a flat reference where expected} -body {
    set times {0 1 2 3 4}
    set signal {1.0 0.8 0.6 0.4 0.2}
    set reference {0.5 0.5 0.5 0.5 0.5}
    near [node::falling_crossing $times $signal $reference 0] 2.5 1e-12
} -result 1

test node-crossing-rising {a rising signal is no falling crossing} -body {
    node::falling_crossing {0 1 2} {0.1 0.5 0.9} {0.3 0.3 0.3} 0
} -returnCodes error -match glob -result {no falling crossing*}

test node-crossing-start {crossings before the start time are passed over} -body {
    set times {0 1 2 3 4 5}
    set signal {1.0 0.0 1.0 1.0 0.0 0.0}
    near [node::falling_crossing $times $signal {0.5 0.5 0.5 0.5 0.5 0.5} 2] 3.5 1e-12
} -result 1

test node-peak {the peak within the window, not outside it} -body {
    node::peak {0 1 2 3 4} {9 1 3 2 8} 1 3
} -result 3

test node-peak-empty {an empty window fails} -body {
    node::peak {0 1 2} {1 2 3} 5 6
} -returnCodes error -match glob -result {no points*}

# exponential node: t(V) = tau exp(-V/Vs) up to a constant, starts 0.6, 0.45, 0.3 V, Vs 0.1 V
test node-ratio {ratio of crossing-time differences} -body {
    set times [lmap v {0.6 0.45 0.3} {expr {-exp(-$v / 0.1)}}]
    set expected [expr {(exp(-4.5) - exp(-6.0)) / (exp(-3.0) - exp(-6.0))}]
    near [node::ratio $times] $expected 1e-12
} -result 1

test node-ratio-order {crossing times that do not fall with the start fail} -body {
    node::ratio {1.0 3.0 2.0}
} -returnCodes error -match glob -result {crossing times do not fall*}

test node-ratio-count {two times are not a ratio} -body {
    node::ratio {3.0 2.0}
} -returnCodes error -match glob -result {three crossing times expected*}

test node-sensitivity {S of a power law rho = Vr^0.8 is 0.8} -body {
    set rho [expr {pow(0.70, 0.8)}]
    set scaled [expr {pow(0.70 * 1.02, 0.8)}]
    near [node::sensitivity $rho $scaled 1.02] 0.8 1e-9
} -result 1

test node-sensitivity-sign {a ratio that falls with Vr gives a negative S} -body {
    expr {[node::sensitivity 0.20 0.19 1.02] < 0}
} -result 1

# 0.12% of ratio change at S = 0.95 over 0.36 V is 0.351 %/V, in either order
test node-percent-per-volt {ratio change through S, per volt} -body {
    set forward [node::percent_per_volt 0.2 [expr {0.2 * 1.0012}] 0.95 1.62 1.98]
    set backward [node::percent_per_volt [expr {0.2 * 1.0012}] 0.2 0.95 1.62 1.98]
    list [near $forward 0.3506 0.0005] [near $backward $forward 1e-12]
} -result {1 1}

test node-percent-per-volt-scale {twice the sensitivity halves the figure} -body {
    set one [node::percent_per_volt 0.2 0.201 0.5 1.62 1.98]
    set two [node::percent_per_volt 0.2 0.201 1.0 1.62 1.98]
    near [expr {$one / $two}] 2.0 1e-9
} -result 1

test node-percent-per-volt-supplies {supplies in the wrong order fail} -body {
    node::percent_per_volt 0.2 0.2 0.9 1.98 1.62
} -returnCodes error -match glob -result {percent per volt needs*}

cleanupTests
