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

# a node at 1 V until 10, then 0.1 V lower and falling 0.01 V a unit of time
test model-drop {the step is the level before against the extrapolated line} -body {
    set times {}
    set node {}
    foreach time {0 5 9.999 10 10.001 11 12 14 20 30} {
        lappend times $time
        lappend node [expr {$time <= 10 ? 1.0 : 0.9 - 0.01 * ($time - 10)}]
    }
    near [model::drop $times $node 10 2 2] 0.1 1e-9
} -result 1

# v = exp(-t): the node passes fraction u of a 2 V supply at t = -ln(2u)
test model-trajectory {times of a known discharge at each grid point} -body {
    set times {}
    set node {}
    for {set k 0} {$k < 4001} {incr k} {
        set time [expr {$k * 0.001}]
        lappend times $time
        lappend node [expr {exp(-$time)}]
    }
    set result [model::trajectory $times $node 0 2.0 0.1 0.4 4]
    set expected [lmap u {0.1 0.2 0.3 0.4} {expr {-log(2 * $u)}}]
    set worst 0.0
    foreach value $result want $expected {
        set worst [expr {max($worst, abs($value - $want))}]
    }
    expr {$worst < 1e-6}
} -result 1

test model-trajectory-grid {a grid upside down fails} -body {
    model::trajectory {0 1} {1.0 0.0} 0 1.0 0.5 0.2 4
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

test model-line-vertical {points on one x fail} -body {
    model::line {1 1} {2 3}
} -returnCodes error -match glob -result {the points share one x}

test model-write-short {a trajectory of the wrong length fails} -body {
    set supply [dict create vdd 1.8 threshold 0.1 det_delay_ns 1 det_rise_ns 1 insertion_ns 1 tap_ns 1 \
        drop_v 0 drop_slope 0 units 16]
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
        drop_v 0 drop_slope 0 units 16]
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
} -result [list 7301 7301 [expr {2 + 27 + 2 + 3 * 512 + 6 * 1024}]]

cleanupTests
