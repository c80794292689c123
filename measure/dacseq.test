package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] dacseq.tcl]

test dacseq-1 "a conversion is 176 clock slots" -body {
    llength [dacseq::conversion 0 0]
} -result 176

test dacseq-2 "bits go lsb first" -body {
    set slots [dacseq::conversion 2 0]
    list [lindex $slots 16 2] [lindex $slots 32 2]
} -result {0 1}

test dacseq-3 "set and share never overlap" -body {
    set bad 0
    foreach slot [dacseq::conversion 1023 0] {
        if {[lindex $slot 1] && [lindex $slot 3]} { incr bad }
    }
    set bad
} -result 0

test dacseq-4 "bit never moves at an edge of set or while set is high" -body {
    set slots [dacseq::conversion 341 1]
    set bad 0
    for {set i 1} {$i < [llength $slots]} {incr i} {
        lassign [lindex $slots [expr {$i - 1}]] r0 s0 b0 h0
        lassign [lindex $slots $i] r1 s1 b1 h1
        if {$b1 != $b0 && ($s0 || $s1)} { incr bad }
    }
    set bad
} -result 0

test dacseq-4b "the gap between set and share keeps the bit" -body {
    set slots [dacseq::conversion 511 0]
    lindex $slots [expr {16 + 16 * 8 + 7}] 2
} -result 1

test dacseq-5 "the code read back from the set slots" -body {
    set slots [dacseq::conversion 612 1]
    set code 0
    for {set k 0} {$k < 10} {incr k} {
        set code [expr {$code | ([lindex $slots [expr {16 + 16 * $k}] 2] << $k)}]
    }
    set code
} -result 612

test dacseq-6 "a code out of range fails" -body {
    dacseq::conversion 1024 0
} -returnCodes error -match glob -result "code must be*"

test dacseq-7 "a garbled code fails" -body {
    dacseq::conversion 3x 0
} -returnCodes error -match glob -result "code must be*"

test dacseq-8 "vector times step by the clock" -body {
    set lines [dacseq::vectors {{0 0}}]
    list [lindex $lines 0] [lindex $lines 1]
} -result {{0.0000e-9 1s 0s 0s 0s 0s} {1000.0000e-9 0s 1s 0s 0s 0s}}

test dacseq-9 "carry codes pair each multiple of 128 with the code below" -body {
    set codes [dacseq::carry_codes]
    list [llength $codes] [lrange $codes 0 3] [lrange $codes end-1 end]
} -result {16 {0 1023 127 128} {895 896}}

test dacseq-10 "swap holds through a conversion" -body {
    set swaps {}
    foreach slot [dacseq::conversion 300 1] { lappend swaps [lindex $slot 4] }
    lsort -unique $swaps
} -result 1

test dacseq-11 "swap moves one clock into the reset of the next conversion, in both directions" -body {
    set lines [dacseq::vectors {{5 0} {5 1} {5 0}}]
    set changes {}
    foreach line $lines {
        lassign $line time rst set bit share swap
        if {![info exists last] || $swap ne $last} {
            lappend changes [list [expr {round([string map {e-9 {}} $time] / 62.5)}] $rst $swap]
        }
        set last $swap
    }
    set changes
} -result {{0 1s 0s} {177 1s 1s} {353 1s 0s}}

test dacseq-12 "roles run every carry code with swap low, then with swap high" -body {
    set pairs [dacseq::roles]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs 15] [lindex $pairs 16] [lindex $pairs end]
} -result {32 {0 0} {896 0} {0 1} {896 1}}

test dacseq-13 "a swap that is not 0 or 1 fails" -body {
    dacseq::conversion 5 2
} -returnCodes error -match glob -result "swap must be*"

test dacseq-14 "a conversion without its swap fails" -body {
    dacseq::vectors {7}
} -returnCodes error -match glob -result "each conversion needs*"

test dacseq-15 "the written vectors hold one line for each change, times rising" -body {
    set lines [dacseq::vectors [dacseq::roles]]
    set bad 0
    set previous -1
    foreach line $lines {
        set time [string map {e-9 {}} [lindex $line 0]]
        if {$time <= $previous} { incr bad }
        set previous $time
    }
    list $bad [expr {[string map {e-9 {}} [lindex $lines end 0]] < 32 * 176 * 62.5}]
} -result {0 1}

cleanupTests
