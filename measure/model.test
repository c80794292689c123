package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test model-at {linear between points} -body {
    near [model::at {0 1 2} {0.0 1.0 4.0} 1.5] 2.5 1e-12
} -result 1

test model-at-outside {a time outside the record fails} -body {
    model::at {0 1 2} {0.0 1.0 4.0} 3
} -returnCodes error -match glob -result {time 3 outside*}

test model-falls {a falling ramp passes a level where expected, and a rise is no fall} -body {
    list [near [model::falls {0 1 2 3} {1.0 0.8 0.6 0.4} 0.5 0] 2.5 1e-12] \
        [catch {model::falls {0 1 2} {0.1 0.5 0.9} 0.3 0}]
} -result {1 1}

test model-falls-start {a fall before the start does not count} -body {
    near [model::falls {0 1 2 3 4} {1.0 0.0 1.0 0.0 1.0} 0.5 1.6] 2.5 1e-12
} -result 1

test model-last-fall {the last fall counts, not a dip before it} -body {
    near [model::last_fall {0 1 2 3 4} {1.0 0.2 1.0 0.6 0.2} 0.5] 3.25 1e-12
} -result 1

test model-rises {a rise passes a level where expected} -body {
    near [model::rises {0 1 2} {0.0 0.4 1.2} 0.8 0] 1.5 1e-12
} -result 1

test model-falls-garbled {signals of other lengths fail} -body {
    model::falls {0 1 2} {1.0 0.5} 0.7 0
} -returnCodes error -match glob -result {times and signal differ*}

test model-settled-trajectory-grid {a grid upside down fails} -body {
    model::settled_trajectory {0 1 2 3} {1.0 0.8 0.6 0.4} 0 1.0 0.5 0.2 4 1.0
} -returnCodes error -match glob -result {grid needs*}

# a serial DAC whose shares give 0.49 v + 1 mV for a 0 and 0.51 v + 0.9 V for a 1, LSB first,
# with a first share that gives 3 mV or 0.8 V
proc plates {code} {
    set value 0.0
    set readings [list $value]
    for {set bit 0} {$bit < 10} {incr bit} {
        set one [expr {($code >> $bit) & 1}]
        if {$bit == 0} {
            set value [expr {$one ? 0.8 : 0.003}]
        } else {
            set value [expr {$one ? 0.51 * $value + 0.9 : 0.49 * $value + 0.001}]
        }
        lappend readings $value
    }
    return $readings
}

test model-dac-fit {the share lines come back from four codes} -body {
    set fit [model::dac_fit [list 0 [plates 0] 1023 [plates 1023] 511 [plates 511] 512 [plates 512]]]
    lassign [dict get $fit share0] a0 c0
    lassign [dict get $fit share1] a1 c1
    list [near $a0 0.49 1e-9] [near $c0 0.001 1e-9] [near $a1 0.51 1e-9] [near $c1 0.9 1e-9] \
        [near [dict get $fit first1] 0.8 1e-12]
} -result {1 1 1 1 1}

test model-dac-fit-short {too few readings fail} -body {
    model::dac_fit [list 0 {0 1 2}]
} -returnCodes error -match glob -result {eleven plate readings*}

test model-dac-fit-bits {codes without both bit values fail} -body {
    model::dac_fit [list 0 [plates 0] 2 [plates 2]]
} -returnCodes error -match glob -result {the codes must hold*}

test model-dac-table {every code follows the fitted shares, LSB first} -body {
    set fit [model::dac_fit [list 0 [plates 0] 1023 [plates 1023] 511 [plates 511] 512 [plates 512]]]
    set table [model::dac_table $fit]
    list [llength $table] [near [lindex $table 341] [lindex [plates 341] end] 1e-9] \
        [near [lindex $table 682] [lindex [plates 682] end] 1e-9]
} -result {1024 1 1}

test model-dac-table-ideal {halving shares give a straight line} -body {
    set table [model::dac_table {first0 0.0 first1 0.5 share0 {0.5 0.0} share1 {0.5 0.5}}]
    list [near [lindex $table 512] 0.5 1e-12] [near [lindex $table 511] [expr {511 / 1024.0}] 1e-12]
} -result {1 1}

# 1.0 and 1.01 V over 0.36 V of supply: 1% of 1.005 V over 0.36 V
test model-box {box method in either order} -body {
    list [format %.4f [model::box {1.62 1.8 1.98} {1.0 1.005 1.01}]] \
        [format %.4f [model::box {1.98 1.8 1.62} {1.01 1.0 1.005}]]
} -result {2.7640 2.7640}

test model-box-garbled {values of another length fail} -body {
    model::box {1.62 1.98} {1.0}
} -returnCodes error -match glob -result {supplies and values differ*}

test model-line {slope and intercept of a known line} -body {
    lassign [model::line {1 2 3} {5 7 9}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 3 1e-12]
} -result {1 1}

test model-parabola {the three coefficients of a known parabola} -body {
    set xs {0.2 0.35 0.5 0.7}
    set ys [lmap x $xs {expr {0.007 * $x * $x + 0.886 * $x + 0.0005}}]
    lassign [model::parabola $xs $ys] a b c
    list [near $a 0.007 1e-9] [near $b 0.886 1e-9] [near $c 0.0005 1e-9]
} -result {1 1 1}

test model-parabola-short {two points fail} -body {
    model::parabola {1 2} {3 4}
} -returnCodes error -match glob -result {a parabola needs*}

test model-line-vertical {points on one x fail} -body {
    model::line {1 1} {2 3}
} -returnCodes error -match glob -result {the points share one x}

test model-write-short {a trajectory of the wrong length fails} -body {
    set supply [dict create vdd 1.8 threshold 0.1 det_delay_ns 1 det_rise_ns 1 insertion_ns 1 tap_ns 1 \
        units 16 recorded {0.5 0.4 0.3 0.2 0.1} drops {0 0 0 0 0}]
    model::write [file join [temporaryDirectory] short.txt] [list $supply $supply $supply] 0.1 0.5 \
        {{1 2} {1 2} {1 2}} {}
} -returnCodes error -match glob -result {three supplies expected}

test model-write-key {a supply without a parameter fails} -body {
    set supply [dict create vdd 1.8]
    set trajectory [lrepeat 512 1.0]
    set starts [list [lrepeat 1024 0.5] [lrepeat 1024 0.5]]
    model::write [file join [temporaryDirectory] key.txt] [list $supply $supply $supply] 0.1 0.5 \
        [list $trajectory $trajectory $trajectory] [list $starts $starts $starts]
} -returnCodes error -match glob -result {supply without threshold}

test model-write {a whole file starts and ends with the magic number} -body {
    set supply [dict create vdd 1.8 threshold 0.1 det_delay_ns 1 det_rise_ns 1 insertion_ns 1 tap_ns 1 \
        units 16 recorded {0.5 0.4 0.3 0.2 0.1} drops {0 0 0 0 0}]
    set trajectory [lrepeat 512 1.0]
    set starts [list [lrepeat 1024 0.5] [lrepeat 1024 0.5]]
    set path [file join [temporaryDirectory] whole.txt]
    model::write $path [list $supply $supply $supply] 0.1 0.5 [list $trajectory $trajectory $trajectory] \
        [list $starts $starts $starts]
    set chan [open $path r]
    set words [regexp -all -inline {\S+} [read $chan]]
    close $chan
    file delete $path
    list [lindex $words 0] [lindex $words end] [llength $words]
} -result [list 7302 7302 [expr {2 + 51 + 2 + 3 * 512 + 6 * 1024}]]


# t = 2 + 0.5 exp(-v/0.1) at three levels
test model-exponential {the three parameters come back from three points} -body {
    set levels {0.6 0.5 0.3}
    set times [lmap v $levels {expr {2.0 + 0.5 * exp(-$v / 0.1)}}]
    lassign [model::exponential $levels $times] a b c
    list [near $a 2.0 1e-9] [near $b 0.5 1e-9] [near $c 0.1 1e-9]
} -result {1 1 1}

test model-exponential-rising {a node that does not fall fails} -body {
    model::exponential {0.3 0.5 0.6} {1 2 3}
} -returnCodes error -match glob -result {three points of a falling node*}

# a node that settles to v = 0.1 ln(1/(t + 0.01)) + 0.2 after a bump at the legs' start, with
# legs at 0 and vdd 1: above the level at the settle time the times follow the exponential
test model-settled-trajectory {recorded times below the settled level, the exponential above} -body {
    set times {}
    set node {}
    for {set k 0} {$k <= 20000} {incr k} {
        set time [expr {$k * 1e-4}]
        lappend times $time
        set settled [expr {0.1 * log(1.0 / ($time + 0.01)) + 0.2}]
        lappend node [expr {$settled + 0.05 * exp(-$time / 0.002)}]
    }
    set table [model::settled_trajectory $times $node 0 1.0 0.15 0.65 6 0.05]
    set worst 0.0
    foreach k {0 1 2 3 4 5} value $table {
        set level [expr {0.15 + 0.1 * $k}]
        set exact [expr {exp(-($level - 0.2) / 0.1) - 0.01}]
        set worst [expr {max($worst, abs($value - $exact))}]
    }
    expr {$worst < 1e-3}
} -result 1

test model-grid-at {a table read between points and beyond its end} -body {
    list [near [model::grid_at 0.0 1.0 {3.0 2.0 0.0} 0.25] 2.5 1e-12] \
        [near [model::grid_at 0.0 1.0 {3.0 2.0 0.0} 1.25] -1.0 1e-12]
} -result {1 1}

test model-invert {the fraction at which a falling table reaches a time} -body {
    set table {3.0 2.0 0.0}
    list [near [model::invert 0.0 1.0 $table 2.5] 0.25 1e-12] [near [model::invert 0.0 1.0 $table 1.0] 0.75 1e-12] \
        [near [model::invert 0.0 1.0 $table -1.0] 1.25 1e-12] \
        [near [model::grid_at 0.0 1.0 $table [model::invert 0.0 1.0 $table 0.7]] 0.7 1e-12]
} -result {1 1 1 1}

# the reference falls 1 V a second from 10 V; the lower discharge starts at 6 V, dips and settles
# onto the reference 5 seconds behind it after about 0.4 s
test model-settle-time {the offset against the reference holds from the settle time on} -body {
    set reference_times {}
    set reference {}
    set times {}
    set node {}
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 0.01}]
        lappend reference_times $time
        lappend reference [expr {10.0 - $time}]
        if {$time <= 4.5} {
            lappend times $time
            lappend node [expr {5.0 - $time - exp(-$time / 0.05)}]
        }
    }
    set settle [model::settle_time $times $node 0 $reference_times $reference 1e-3]
    expr {$settle > 0.3 && $settle < 0.4}
} -result 1

test model-write-drops {a supply without five drops fails} -body {
    set supply [dict create vdd 1.8 threshold 0.1 det_delay_ns 1 det_rise_ns 1 insertion_ns 1 tap_ns 1 \
        units 16 recorded {0.5 0.4 0.3 0.2 0.1} drops {0.01 0.01 0.01 0.01}]
    set trajectory [lrepeat 512 1.0]
    set starts [list [lrepeat 1024 0.5] [lrepeat 1024 0.5]]
    model::write [file join [temporaryDirectory] drops.txt] [list $supply $supply $supply] 0.1 0.5 \
        [list $trajectory $trajectory $trajectory] [list $starts $starts $starts]
} -returnCodes error -match glob -result {supply without 5 drops}

cleanupTests
