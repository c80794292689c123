namespace eval node {
    variable clock 62.5e-9
}

# codes r, 3r/4 and r/2 with r a multiple of 4, so the three starts are exact fractions of r
proc node::codes {r} {
    if {![string is integer -strict $r] || $r < 8 || $r > 1020 || $r % 4 != 0} {
        error "r must be a multiple of 4 from 8 to 1020, not '$r'"
    }
    return [list $r [expr {3 * $r / 4}] [expr {$r / 2}]]
}

# the widest select whose count at r stays at or above the target, from a count at select 7
proc node::select_for {count_at_seven target} {
    if {![string is double -strict $count_at_seven] || $count_at_seven <= 0} {
        error "count at select 7 must be positive, not '$count_at_seven'"
    }
    set choice 7
    while {$choice > 0 && $count_at_seven * (1 << (8 - $choice)) <= $target} {
        incr choice -1
    }
    return $choice
}

# first time after start where signal crosses reference downwards, linearly interpolated
proc node::falling_crossing {times signal reference start} {
    set previous {}
    foreach time $times value $signal level $reference {
        set difference [expr {$value - $level}]
        if {$time >= $start && $previous ne {}} {
            lassign $previous time0 difference0
            if {$difference0 > 0 && $difference <= 0} {
                return [expr {$time0 + ($time - $time0) * $difference0 / ($difference0 - $difference)}]
            }
        }
        if {$time >= $start} {
            set previous [list $time $difference]
        }
    }
    error "no falling crossing after [format %.3e $start] s"
}

# highest value within a window
proc node::peak {times signal from to} {
    set best {}
    foreach time $times value $signal {
        if {$time >= $from && $time <= $to && ($best eq {} || $value > $best)} {
            set best $value
        }
    }
    if {$best eq {}} {
        error "no points between [format %.3e $from] and [format %.3e $to] s"
    }
    return $best
}

# (t1 - t2)/(t1 - t3) from the crossing times of the three starts
proc node::ratio {times} {
    if {[llength $times] != 3} {
        error "three crossing times expected, got [llength $times]"
    }
    lassign $times t1 t2 t3
    if {!($t1 > $t2 && $t2 > $t3)} {
        error "crossing times do not fall with the start: $times"
    }
    return [expr {($t1 - $t2) / ($t1 - $t3)}]
}

# d ln rho / d ln Vr from two ratios whose starts differ by the factor scale
proc node::sensitivity {ratio scaled_ratio scale} {
    if {$scale <= 1.0 || $ratio <= 0 || $scaled_ratio <= 0} {
        error "sensitivity needs positive ratios and a scale above 1"
    }
    return [expr {log($scaled_ratio / $ratio) / log($scale)}]
}

# change of Vr per volt of supply that a ratio change at matched starts causes
proc node::percent_per_volt {ratio_low ratio_high sensitivity vdd_low vdd_high} {
    if {$sensitivity == 0 || $vdd_high <= $vdd_low} {
        error "percent per volt needs a nonzero sensitivity and vdd_high above vdd_low"
    }
    return [expr {100.0 * abs(log($ratio_low / $ratio_high) / $sensitivity) / ($vdd_high - $vdd_low)}]
}
