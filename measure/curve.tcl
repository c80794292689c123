namespace eval unit {}

# current at v, interpolating ln(I) linearly between sweep points
proc unit::current {voltages currents v} {
    set count [llength $voltages]
    if {$count < 2 || $count != [llength $currents]} {
        error "voltage and current lists differ or are too short"
    }
    if {$v < [lindex $voltages 0] || $v > [lindex $voltages end]} {
        error "voltage $v outside the sweep"
    }
    for {set i 1} {$i < $count} {incr i} {
        set high [lindex $voltages $i]
        if {$v <= $high} {
            set low [lindex $voltages $i-1]
            set low_current [lindex $currents $i-1]
            set high_current [lindex $currents $i]
            if {$low_current <= 0 || $high_current <= 0} {
                error "current is not positive near $v V"
            }
            set fraction [expr {($v - $low) / ($high - $low)}]
            return [expr {exp((1 - $fraction) * log($low_current) + $fraction * log($high_current))}]
        }
    }
}

# time for C to fall from start to threshold through I(V); exact where ln(I) is linear in V
proc unit::fall_time {voltages currents capacitance start threshold} {
    if {$start <= $threshold} {
        error "start $start V is not above threshold $threshold V"
    }
    set points [list $threshold]
    foreach v $voltages {
        if {$v > $threshold && $v < $start} {
            lappend points $v
        }
    }
    lappend points $start
    set total 0.0
    set previous_v [lindex $points 0]
    set previous_i [unit::current $voltages $currents $previous_v]
    foreach v [lrange $points 1 end] {
        set i [unit::current $voltages $currents $v]
        set ratio [expr {log($i / $previous_i)}]
        if {abs($ratio) < 1e-9} {
            set total [expr {$total + ($v - $previous_v) / $i}]
        } else {
            set total [expr {$total + ($v - $previous_v) * (1.0 / $previous_i - 1.0 / $i) / $ratio}]
        }
        set previous_v $v
        set previous_i $i
    }
    return [expr {$capacitance * $total}]
}

# Vs = dV / d ln(I), over v +- half
proc unit::slope_voltage {voltages currents v {half 0.01}} {
    set low [unit::current $voltages $currents [expr {$v - $half}]]
    set high [unit::current $voltages $currents [expr {$v + $half}]]
    if {$high <= $low} {
        error "current does not rise with voltage near $v V"
    }
    return [expr {2.0 * $half / log($high / $low)}]
}

# columns of a dc sweep written by wrdata: sweep voltage first, then one current a geometry
proc unit::read_sweep {path geometries} {
    set table [cross::read_table $path]
    set names [dict keys $table]
    if {[llength $names] != $geometries + 1} {
        error "$path: expected [expr {$geometries + 1}] columns, got [llength $names]"
    }
    set voltages [dict get $table [lindex $names 0]]
    set currents {}
    foreach name [lrange $names 1 end] {
        lappend currents [dict get $table $name]
    }
    return [list $voltages $currents]
}

# sweep of one device at v as the sweep of two equal devices in series at 2v
proc unit::pair {sweep} {
    lassign $sweep voltages currents
    if {[llength $voltages] < 2} {
        error "sweep is too short"
    }
    set doubled {}
    foreach v $voltages {
        if {![string is double -strict $v]} {
            error "not a voltage: $v"
        }
        lappend doubled [expr {2.0 * $v}]
    }
    return [list $doubled $currents]
}
