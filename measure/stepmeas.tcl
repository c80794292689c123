namespace eval stepmeas {}

# name = value lines of a run log, as a dict of lists in the order printed
proc stepmeas::read_log {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set f [open $path r]
    set values [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                close $f
                error "value of $name is not a number: '$value'"
            }
            dict lappend values $name $value
        }
    }
    close $f
    return $values
}

# sums of the three discharges over the repeats, in order m1 m2 m3
proc stepmeas::sums {values} {
    set n [llength $values]
    if {$n == 0 || $n % 3 != 0} {
        error "need whole repeats of three discharges, got $n values"
    }
    set sum {0 0 0}
    for {set i 0} {$i < $n} {incr i} {
        set v [lindex $values $i]
        if {![string is double -strict $v]} {
            error "not a number: '$v'"
        }
        lset sum [expr {$i % 3}] [expr {[lindex $sum [expr {$i % 3}]] + $v}]
    }
    return $sum
}

proc stepmeas::ratio {values} {
    lassign [sums $values] s1 s2 s3
    set den [expr {double($s1) - $s3}]
    if {$den == 0} {
        error "first and third discharges are equal, the ratio is undefined"
    }
    return [expr {($s1 - $s2) / $den}]
}

# counter ratio against the crossing-time ratio, in percent
proc stepmeas::ratio_error_pct {counts times} {
    if {[llength $counts] != [llength $times]} {
        error "[llength $counts] counts but [llength $times] crossing times"
    }
    set counter [ratio $counts]
    set node [ratio $times]
    return [expr {100.0 * abs($counter / $node - 1.0)}]
}

# crossing times from conn edges and threshold crossings
proc stepmeas::crossing_times {conn cross} {
    if {[llength $conn] != [llength $cross]} {
        error "[llength $conn] conn edges but [llength $cross] crossings"
    }
    set times {}
    foreach start $conn stop $cross {
        if {$stop <= $start} {
            error "crossing at $stop is not after conn at $start"
        }
        lappend times [expr {$stop - $start}]
    }
    return $times
}

# each repeat of three discharges in the order m1 m2 m3, by falling code
proc stepmeas::by_code {codes values} {
    if {[llength $codes] != [llength $values]} {
        error "[llength $codes] codes but [llength $values] values"
    }
    set ordered {}
    foreach {c1 c2 c3} $codes {v1 v2 v3} $values {
        if {$c3 eq "" || $v3 eq ""} {
            error "need whole repeats of three discharges"
        }
        set triple [lsort -integer -decreasing -index 0 [list [list $c1 $v1] [list $c2 $v2] [list $c3 $v3]]]
        if {[lindex $triple 0 0] == [lindex $triple 1 0] || [lindex $triple 1 0] == [lindex $triple 2 0]} {
            error "a repeat has two equal codes: $c1 $c2 $c3"
        }
        foreach pair $triple {
            lappend ordered [lindex $pair 1]
        }
    }
    return $ordered
}

# figures of one step from a run log's values; suffix picks one circuit of several
proc stepmeas::step {values {suffix ""}} {
    if {[dict exists $values step_clock_limit$suffix]} {
        set estimate [lindex [dict get $values step_clock_estimate$suffix] 0]
        set limit [lindex [dict get $values step_clock_limit$suffix] 0]
        set about [expr {[dict exists $values probe_stopped$suffix] ? "more than" : "about"}]
        error "the step was not simulated: it needs $about $estimate clocks, over the bench's limit of $limit"
    }
    foreach name {count code} {
        if {![dict exists $values $name$suffix]} {
            error "no $name$suffix lines in the run log"
        }
    }
    foreach name {tconn tcross} {
        if {![dict exists $values $name$suffix]} {
            error "no $name$suffix lines in the run log"
        }
    }
    set codes [dict get $values code$suffix]
    set counts [by_code $codes [dict get $values count$suffix]]
    set times [crossing_times [dict get $values tconn$suffix] [dict get $values tcross$suffix]]
    set times [by_code $codes $times]
    lassign [sums $counts] n1 n2 n3
    return [dict create \
        counter_ratio [ratio $counts] \
        node_ratio [ratio $times] \
        ratio_error_pct [ratio_error_pct $counts $times] \
        n1_minus_n2 [expr {$n1 - $n2}] \
        repeats [expr {[llength $counts] / 3}]]
}

# drops the first values of each named list, for discharges run before the step
proc stepmeas::drop_probe {values suffix names} {
    set skip 0
    if {[dict exists $values probe_discharges$suffix]} {
        set skip [lindex [dict get $values probe_discharges$suffix] 0]
    }
    foreach name $names {
        if {[dict exists $values $name$suffix]} {
            dict set values $name$suffix [lrange [dict get $values $name$suffix] $skip end]
        }
    }
    return $values
}

# average supply current from the step's first conn to the end of the run
proc stepmeas::average_current {charges conn charge_end time_end} {
    if {[llength $charges] == 0 || [llength $charges] != [llength $conn]} {
        error "[llength $charges] charges but [llength $conn] conn edges"
    }
    set span [expr {$time_end - [lindex $conn 0]}]
    if {$span <= 0} {
        error "the run ends at $time_end, before the first conn at [lindex $conn 0]"
    }
    return [expr {($charge_end - [lindex $charges 0]) / $span}]
}

# spread of the conn delays over the taps used, in clocks
proc stepmeas::tap_span {delays clock} {
    if {[llength $delays] == 0} {
        error "no tap delays"
    }
    set delays [lsort -real $delays]
    return [expr {([lindex $delays end] - [lindex $delays 0]) / $clock}]
}

proc stepmeas::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
