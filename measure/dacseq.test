package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] dacseq.tcl]

test dacseq-1 "a conversion is 192 clock slots" -body {
    llength [dacseq::conversion 0]
} -result 192

test dacseq-2 "bits go lsb first" -body {
    set slots [dacseq::conversion 2]
    list [lindex $slots 16 2] [lindex $slots 32 2]
} -result {0 1}

test dacseq-3 "set and share never overlap" -body {
    set bad 0
    foreach slot [dacseq::conversion 1023] {
        if {[lindex $slot 1] && [lindex $slot 3]} { incr bad }
    }
    set bad
} -result 0

test dacseq-4 "bit never moves at an edge of set or while set is high" -body {
    set slots [dacseq::conversion 341]
    set bad 0
    for {set i 1} {$i < [llength $slots]} {incr i} {
        lassign [lindex $slots [expr {$i - 1}]] r0 s0 b0 h0
        lassign [lindex $slots $i] r1 s1 b1 h1
        if {$b1 != $b0 && ($s0 || $s1)} { incr bad }
    }
    set bad
} -result 0

test dacseq-4b "the gap between set and share keeps the bit" -body {
    set slots [dacseq::conversion 511]
    lindex $slots [expr {16 + 16 * 8 + 7}] 2
} -result 1

test dacseq-5 "the code read back from the set slots" -body {
    set slots [dacseq::conversion 612]
    set code 0
    for {set k 0} {$k < 10} {incr k} {
        set code [expr {$code | ([lindex $slots [expr {16 + 16 * $k}] 2] << $k)}]
    }
    set code
} -result 612

test dacseq-6 "a code out of range fails" -body {
    dacseq::conversion 1024
} -returnCodes error -match glob -result "code must be*"

test dacseq-7 "a garbled code fails" -body {
    dacseq::conversion 3x
} -returnCodes error -match glob -result "code must be*"

test dacseq-8 "vector times step by the clock" -body {
    set lines [dacseq::vectors {0}]
    list [lindex $lines 0] [lindex $lines 1]
} -result {{0.0000e-9 1s 0s 0s 0s} {1000.0000e-9 0s 1s 0s 0s}}

test dacseq-9 "carry codes pair each multiple of 32 with the code below" -body {
    set codes [dacseq::carry_codes]
    list [llength $codes] [lrange $codes 0 3] [lrange $codes end-1 end]
} -result {64 {0 1023 31 32} {991 992}}

cleanupTests
