namespace eval model {
    variable magic 7301
    variable grid 512
    variable codes 1024
}

proc model::check_lengths {times signal} {
    if {[llength $times] != [llength $signal] || [llength $times] < 2} {
        error "times and signal differ in length or are too short"
    }
}

# signal at time, linear between points
proc model::at {times signal time} {
    model::check_lengths $times $signal
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time outside the record"
    }
    set index 0
    foreach now [lrange $times 1 end] {
        incr index
        if {$time <= $now} {
            set before [lindex $times [expr {$index - 1}]]
            set low [lindex $signal [expr {$index - 1}]]
            set high [lindex $signal $index]
            if {$now == $before} {
                return $high
            }
            return [expr {$low + ($high - $low) * ($time - $before) / ($now - $before)}]
        }
    }
}

# first time after start at which signal falls through level
proc model::falls {times signal level start} {
    model::check_lengths $times $signal
    set previous {}
    foreach time $times value $signal {
        if {$time < $start} {
            continue
        }
        if {$previous ne {}} {
            lassign $previous time0 value0
            if {$value0 > $level && $value <= $level} {
                return [expr {$time0 + ($time - $time0) * ($value0 - $level) / ($value0 - $value)}]
            }
        }
        set previous [list $time $value]
    }
    error "no fall through $level after $start s"
}

# first time after start at which signal rises through level
proc model::rises {times signal level start} {
    return [model::falls $times [lmap value $signal {expr {-$value}}] [expr {-$level}] $start]
}

# step of the node at the legs' start: the level just before it, against the straight line that
# the settled discharge extrapolates back to the start
proc model::drop {times node legs settle span} {
    if {$settle <= 0 || $span <= 0} {
        error "settle and span must be positive"
    }
    set before [model::at $times $node [expr {$legs - 1e-9}]]
    set first [model::at $times $node [expr {$legs + $settle}]]
    set second [model::at $times $node [expr {$legs + $settle + $span}]]
    set slope [expr {($second - $first) / $span}]
    return [expr {$before - ($first - $slope * $settle)}]
}

# least-squares line y = slope x + intercept
proc model::line {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a line needs two points or more of equal count"
    }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "the points share one x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# last time at which signal falls through level, so that a dip and recovery at the start does not
# count
proc model::last_fall {times signal level} {
    model::check_lengths $times $signal
    for {set index [expr {[llength $times] - 1}]} {$index > 0} {incr index -1} {
        set value [lindex $signal $index]
        set value0 [lindex $signal [expr {$index - 1}]]
        if {$value0 > $level && $value <= $level} {
            set time [lindex $times $index]
            set time0 [lindex $times [expr {$index - 1}]]
            return [expr {$time0 + ($time - $time0) * ($value0 - $level) / ($value0 - $value)}]
        }
    }
    error "no fall through $level"
}

# time after the legs' start at which the node passes each fraction of vdd on the grid for the
# last time
proc model::trajectory {times node legs vdd grid_low grid_high points} {
    if {$points < 2 || $grid_low >= $grid_high} {
        error "grid needs two points and low below high"
    }
    set result {}
    for {set k 0} {$k < $points} {incr k} {
        set fraction [expr {$grid_low + ($grid_high - $grid_low) * $k / ($points - 1)}]
        lappend result [expr {[model::last_fall $times $node [expr {$fraction * $vdd}]] - $legs}]
    }
    return $result
}

# one share of the serial DAC takes the held plate v to a*v + c, with a and c for each bit value;
# the first share after the reset is taken as it is, because the reset's release coincides with it.
# readings: code and its plates, the reset plate and then the plate after each share
proc model::dac_fit {readings} {
    set first [dict create]
    foreach {code plates} $readings {
        if {[llength $plates] != 11} {
            error "eleven plate readings expected for code $code"
        }
        dict set first [expr {$code & 1}] [lindex $plates 1]
        for {set bit 1} {$bit < 10} {incr bit} {
            set value [expr {($code >> $bit) & 1}]
            lappend xs($value) [lindex $plates $bit]
            lappend ys($value) [lindex $plates [expr {$bit + 1}]]
        }
    }
    foreach value {0 1} {
        if {![dict exists $first $value] || ![info exists xs($value)]} {
            error "the codes must hold each bit value in the first and in a later slot"
        }
    }
    return [dict create first0 [dict get $first 0] first1 [dict get $first 1] \
        share0 [model::line $xs(0) $ys(0)] share1 [model::line $xs(1) $ys(1)]]
}

# plate after the ten shares of every code, bits LSB first
proc model::dac_table {fit} {
    set table {}
    for {set code 0} {$code < 1024} {incr code} {
        set value [dict get $fit first[expr {$code & 1}]]
        for {set bit 1} {$bit < 10} {incr bit} {
            lassign [dict get $fit share[expr {($code >> $bit) & 1}]] a c
            set value [expr {$a * $value + $c}]
        }
        lappend table $value
    }
    return $table
}

# line regulation by the box method, percent of the mean a volt of supply
proc model::box {supplies values} {
    if {[llength $supplies] != [llength $values] || [llength $supplies] < 2} {
        error "supplies and values differ in length or are too short"
    }
    set low [tcl::mathfunc::min {*}$supplies]
    set high [tcl::mathfunc::max {*}$supplies]
    if {$high <= $low} {
        error "the supplies span nothing"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "the values must be positive"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {100.0 * $spread / $mean / ($high - $low)}]
}

# parameter file of mitdrop_core_model: numbers only, in the order that its load task reads
proc model::write {path supplies grid_low grid_high trajectories starts} {
    variable magic
    variable grid
    variable codes
    if {[llength $supplies] != 3 || [llength $trajectories] != 3 || [llength $starts] != 3} {
        error "three supplies expected"
    }
    set lines [list $magic]
    foreach supply $supplies {
        set fields {}
        foreach name {vdd threshold det_delay_ns det_rise_ns insertion_ns tap_ns drop_v drop_slope units} {
            if {![dict exists $supply $name]} {
                error "supply without $name"
            }
            lappend fields [format %.9g [dict get $supply $name]]
        }
        lappend lines [join $fields " "]
    }
    lappend lines "[format %.9g $grid_low] [format %.9g $grid_high]"
    foreach trajectory $trajectories {
        if {[llength $trajectory] != $grid} {
            error "a trajectory needs $grid points, not [llength $trajectory]"
        }
        lappend lines [join [lmap value $trajectory {format %.6f $value}] " "]
    }
    foreach roles $starts {
        if {[llength $roles] != 2} {
            error "two roles of starts expected"
        }
        foreach table $roles {
            if {[llength $table] != $codes} {
                error "a start table needs $codes codes, not [llength $table]"
            }
            lappend lines [join [lmap value $table {format %.9f $value}] " "]
        }
    }
    lappend lines $magic
    set chan [open $path w]
    puts $chan [join $lines "\n"]
    close $chan
}
