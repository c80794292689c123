package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] stepmeas.tcl]

test stepmeas-1 "sums split by discharge" -body {
    stepmeas::sums {10 8 5 12 9 6}
} -result {22 17 11}

test stepmeas-2 "ratio of a known step" -body {
    format %.6f [stepmeas::ratio {1000 990 900}]
} -result 0.100000

test stepmeas-3 "equal ratios give no error" -body {
    format %.9f [stepmeas::ratio_error_pct {1000 990 900} {2.0 1.98 1.8}]
} -result 0.000000000

test stepmeas-4 "a counter ratio twice the node's reads 100 percent" -body {
    format %.3f [stepmeas::ratio_error_pct {1000 980 900} {1000 990 900}]
} -result 100.000

test stepmeas-5 "swapping the second and third discharges shows" -body {
    expr {[stepmeas::ratio_error_pct {1000 900 990} {1000 990 900}] > 100}
} -result 1

test stepmeas-6 "error is symmetric in size for a 1 percent step either way" -body {
    list [format %.3f [stepmeas::ratio_error_pct {1000 989.9 900} {1000 990 900}]] \
         [format %.3f [stepmeas::ratio_error_pct {1000 990.1 900} {1000 990 900}]]
} -result {1.000 1.000}

test stepmeas-7 "a partial repeat fails" -body {
    stepmeas::sums {1 2 3 4}
} -returnCodes error -match glob -result "need whole repeats*"

test stepmeas-8 "counts and times must pair" -body {
    stepmeas::ratio_error_pct {1 2 3} {1 2 3 4 5 6}
} -returnCodes error -match glob -result "3 counts but 6*"

test stepmeas-9 "a garbled value fails" -body {
    stepmeas::sums {1 2 x}
} -returnCodes error -match glob -result "not a number*"

test stepmeas-10 "crossing times are taken from conn" -body {
    stepmeas::crossing_times {1.0 5.0} {3.5 6.0}
} -result {2.5 1.0}

test stepmeas-11 "a crossing before its conn fails" -body {
    stepmeas::crossing_times {1.0 5.0} {3.5 4.0}
} -returnCodes error -match glob -result "crossing at 4.0 is not after*"

test stepmeas-12 "log values are read in order" -setup {
    set path [makeFile "count = 12\nnoise\ncount = 13\ntcross = 1.5e-4\n" step.log]
} -body {
    dict get [stepmeas::read_log $path] count
} -cleanup {
    removeFile step.log
} -result {12 13}

test stepmeas-13 "a garbled log value fails" -setup {
    set path [makeFile "count = 1x2\n" bad.log]
} -body {
    stepmeas::read_log $path
} -cleanup {
    removeFile bad.log
} -returnCodes error -match glob -result "value of count is not a number*"

test stepmeas-14 "a missing log fails" -body {
    stepmeas::read_log /nonexistent/run.log
} -returnCodes error -match glob -result "no run log*"


test stepmeas-15 "a reversed repeat is put back in code order" -body {
    stepmeas::by_code {380 285 190 190 285 380} {10 20 30 40 50 60}
} -result {10 20 30 60 50 40}

test stepmeas-16 "equal codes in a repeat fail" -body {
    stepmeas::by_code {380 380 190} {1 2 3}
} -returnCodes error -match glob -result "a repeat has two equal codes*"

test stepmeas-17 "a step from a log with a missing crossing fails" -body {
    stepmeas::step [dict create count {3 2 1} code {3 2 1} tconn {0 0 0} tcross {1 1}]
} -returnCodes error -match glob -result "3 conn edges but 2 crossings"

test stepmeas-18 "a step with no crossings at all fails" -body {
    stepmeas::step [dict create count {3 2 1} code {3 2 1} tconn {0 0 0}]
} -returnCodes error -match glob -result "no tcross lines*"

test stepmeas-19 "a step of one repeat" -body {
    set r [stepmeas::step [dict create count {1000 990 900} code {380 285 190} \
        tconn {0 10 20} tcross {2.0 11.98 21.8}]]
    list [format %.4f [dict get $r counter_ratio]] [format %.4f [dict get $r node_ratio]] \
        [dict get $r n1_minus_n2] [dict get $r repeats]
} -result {0.1000 0.1000 10 1}

test stepmeas-20 "a suffix picks one circuit" -body {
    set r [stepmeas::step [dict create count_low {1000 990 900} code_low {380 285 190} \
        tconn_low {0 10 20} tcross_low {2.0 11.98 21.8} count {1 2 3}] _low]
    dict get $r repeats
} -result 1

test stepmeas-21 "probe discharges are dropped" -body {
    set v [stepmeas::drop_probe [dict create probe_discharges 1 tconn {1 2 3} tcross {4 5 6}] "" {tconn tcross}]
    list [dict get $v tconn] [dict get $v tcross]
} -result {{2 3} {5 6}}

test stepmeas-22 "without a probe nothing is dropped" -body {
    dict get [stepmeas::drop_probe [dict create tconn {1 2 3}] "" {tconn}] tconn
} -result {1 2 3}

test stepmeas-23 "average current of a known charge" -body {
    format %.3e [stepmeas::average_current {2e-12 5e-12} {1e-6 3e-6} 12e-12 6e-6]
} -result 2.000e-06

test stepmeas-24 "a run that ends before its first conn fails" -body {
    stepmeas::average_current {0 1} {5e-6 6e-6} 1e-12 4e-6
} -returnCodes error -match glob -result "the run ends at*"

test stepmeas-25 "tap span in clocks, in either order" -body {
    list [format %.3f [stepmeas::tap_span {10e-9 72.5e-9 30e-9} 62.5e-9]] \
         [format %.3f [stepmeas::tap_span {72.5e-9 10e-9 30e-9} 62.5e-9]]
} -result {1.000 1.000}

test stepmeas-26 "no tap delays fail" -body {
    stepmeas::tap_span {} 62.5e-9
} -returnCodes error -result "no tap delays"

test stepmeas-27 "mean of nothing fails" -body {
    stepmeas::mean {}
} -returnCodes error -result "no values to average"

test stepmeas-28 "a step over the clock limit fails with both figures" -body {
    set values [dict create step_clock_estimate 516000 step_clock_limit 200000 count {10 9 8} \
        code {8 6 4} tconn {0 1 2} tcross {0.5 1.5 2.5}]
    stepmeas::step $values
} -returnCodes error -result {the step was not simulated: it needs about 516000 clocks, over the bench's limit of 200000}

test stepmeas-29 "a stopped probe gives a lower bound" -body {
    set values [dict create step_clock_estimate 200004 step_clock_limit 200000 probe_stopped 1 \
        count {10 9 8} code {8 6 4} tconn {0 1 2} tcross {0.5 1.5 2.5}]
    stepmeas::step $values
} -returnCodes error -result {the step was not simulated: it needs more than 200004 clocks, over the bench's limit of 200000}

cleanupTests
