namespace eval cross {}

# read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc cross::read_table {path} {
    set chan [open $path r]
    set lines [split [string trim [read $chan]] "\n"]
    close $chan
    if {[llength $lines] < 3} {
        error "$path: too few lines"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    if {$columns < 2} {
        error "$path: no vector names"
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path:$row: expected $columns fields, got [llength $fields]"
        }
        set index 0
        foreach field $fields {
            # tcl takes nan and inf as doubles
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path:$row: not a number: $field"
            }
            lappend column($index) $field
            incr index
        }
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $column($index)
        incr index
    }
    return $table
}

# first time after start where signal crosses level in the given direction
proc cross::first_crossing {times signal level direction {start -1e99}} {
    if {[llength $times] != [llength $signal] || [llength $times] < 2} {
        error "times and signal differ in length or are too short"
    }
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $signal 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $signal 1 end] {
        set now [expr {$value - $level}]
        if {$time > $start} {
            set hit [expr {$direction eq "rise" ? ($previous < 0 && $now >= 0) : ($previous > 0 && $now <= 0)}]
            if {$hit} {
                return [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $now)}]
            }
        }
        set previous_time $time
        set previous $now
    }
    error "no $direction crossing of $level after $start"
}

# crossing time of the node falling through the threshold (a vector, or a level in volts),
# measured from the start vector's edge through half supply
proc cross::crossing_time {table vdd {start {v(conn) rise}} {threshold v(vth)}} {
    lassign $start start_vector edge
    if {$edge ni {rise fall}} {
        error "unknown edge: $edge"
    }
    set names [list time v(node) $start_vector]
    if {![string is double -strict $threshold]} {
        lappend names $threshold
    }
    foreach name $names {
        if {![dict exists $table $name]} {
            error "missing vector $name"
        }
    }
    set times [dict get $table time]
    set begin [cross::first_crossing $times [dict get $table $start_vector] [expr {$vdd / 2.0}] $edge]

    # node against the threshold as one difference, so a moving vth is followed
    set node [dict get $table v(node)]
    if {[string is double -strict $threshold]} {
        set levels [lrepeat [llength $node] $threshold]
    } else {
        set levels [dict get $table $threshold]
    }
    set difference [lmap level $node vth $levels {expr {$level - $vth}}]

    # the node must be above the threshold after the start, then fall through it
    if {[cross::value_at $times $difference $begin] > 0} {
        set above $begin
    } else {
        set above [cross::first_crossing $times $difference 0.0 rise $begin]
    }
    set crossing [cross::first_crossing $times $difference 0.0 fall $above]
    return [expr {$crossing - $begin}]
}

proc cross::rising_steps {crossing_times} {
    if {[llength $crossing_times] < 2} {
        error "need at least two crossing times"
    }
    set steps 0
    foreach earlier [lrange $crossing_times 0 end-1] later [lrange $crossing_times 1 end] {
        if {![string is double -strict $earlier] || ![string is double -strict $later]} {
            error "crossing time is not a number"
        }
        if {$later > $earlier} {
            incr steps
        }
    }
    return $steps
}

# select whose crossing time lies nearest the target on a log scale
proc cross::nearest_select {times_by_select target} {
    if {[dict size $times_by_select] == 0} {
        error "no crossing times"
    }
    set best {}
    dict for {select time} $times_by_select {
        if {![string is double -strict $time] || $time <= 0} {
            error "bad crossing time for select $select: $time"
        }
        set distance [expr {abs(log($time / $target))}]
        if {$best eq {} || $distance < $best_distance} {
            set best $select
            set best_distance $distance
        }
    }
    return $best
}

# select that the 2x width steps put nearest the target, from one measured select
proc cross::predicted_select {select time target} {
    set guess [expr {$select + round(log($time / $target) / log(2.0))}]
    return [expr {max(0, min(7, $guess))}]
}

# signal at time, linearly interpolated
proc cross::value_at {times signal time} {
    if {[llength $times] != [llength $signal] || [llength $times] < 2} {
        error "times and signal differ in length or are too short"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time outside the record"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $signal 0]
    foreach now_time [lrange $times 1 end] now [lrange $signal 1 end] {
        if {$time <= $now_time} {
            if {$now_time == $previous_time} {
                return $now
            }
            return [expr {$previous + ($now - $previous) * ($time - $previous_time) / ($now_time - $previous_time)}]
        }
        set previous_time $now_time
        set previous $now
    }
}
