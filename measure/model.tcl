namespace eval model {
    variable magic 7302
    variable points 5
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

# least-squares parabola y = a x^2 + b x + c, returned as {a b c}
proc model::parabola {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "a parabola needs three points or more of equal count"
    }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    for {set i 0} {$i < 5} {incr i} {
        set power($i) 0.0
    }
    for {set i 0} {$i < 3} {incr i} {
        set moment($i) 0.0
    }
    foreach x $xs y $ys {
        set u [expr {$x - $mx}]
        for {set i 0} {$i < 5} {incr i} {
            set power($i) [expr {$power($i) + $u ** $i}]
        }
        for {set i 0} {$i < 3} {incr i} {
            set moment($i) [expr {$moment($i) + $y * $u ** $i}]
        }
    }

    # normal equations by Cramer's rule, in x about its mean
    set matrix [list [list $power(4) $power(3) $power(2)] [list $power(3) $power(2) $power(1)] \
        [list $power(2) $power(1) $power(0)]]
    set right [list $moment(2) $moment(1) $moment(0)]
    set determinant [model::determinant $matrix]
    if {abs($determinant) < 1e-300} {
        error "the points do not fix a parabola"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced [lmap row $matrix value $right {lreplace $row $column $column $value}]
        lappend solution [expr {[model::determinant $replaced] / $determinant}]
    }
    lassign $solution a b c
    return [list $a [expr {$b - 2.0 * $a * $mx}] [expr {$a * $mx * $mx - $b * $mx + $c}]]
}

proc model::determinant {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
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

# time t = a + b exp(-v/c) through three points of a falling node, levels highest first; the
# subthreshold stack gives this shape where its current dominates
proc model::exponential {levels times} {
    lassign $levels v1 v2 v3
    lassign $times t1 t2 t3
    if {!($v1 > $v2 && $v2 > $v3 && $t1 < $t2 && $t2 < $t3)} {
        error "three points of a falling node expected"
    }
    set ratio [expr {($t2 - $t1) / ($t3 - $t2)}]
    set low [expr {1e-3 * ($v1 - $v3)}]
    set high [expr {1e3 * ($v1 - $v3)}]
    for {set k 0} {$k < 200} {incr k} {
        set c [expr {sqrt($low * $high)}]
        set value [expr {(exp(-$v2 / $c) - exp(-$v1 / $c)) / (exp(-$v3 / $c) - exp(-$v2 / $c))}]
        if {$value > $ratio} {
            set high $c
        } else {
            set low $c
        }
    }
    set b [expr {($t2 - $t1) / (exp(-$v2 / $c) - exp(-$v1 / $c))}]
    return [list [expr {$t1 - $b * exp(-$v1 / $c)}] $b $c]
}

# time after the legs' start at which the settled node passes each fraction of vdd on the grid;
# above the level it reaches at settle the times come from the exponential through the levels at
# settle, 1.5 settle and 2 settle, so they run negative towards the start
proc model::settled_trajectory {times node legs vdd grid_low grid_high points settle} {
    if {$points < 2 || $grid_low >= $grid_high} {
        error "grid needs two points and low below high"
    }
    set marks [lmap factor {1.0 1.5 2.0} {expr {$factor * $settle}}]
    set levels [lmap mark $marks {model::at $times $node [expr {$legs + $mark}]}]
    lassign [model::exponential $levels $marks] a b c
    set result {}
    for {set k 0} {$k < $points} {incr k} {
        set level [expr {($grid_low + ($grid_high - $grid_low) * $k / ($points - 1)) * $vdd}]
        if {$level > [lindex $levels 0]} {
            lappend result [expr {$a + $b * exp(-$level / $c)}]
        } else {
            lappend result [expr {[model::last_fall $times $node $level] - $legs}]
        }
    }
    return $result
}

# fraction of vdd at which a falling grid table reaches time, linear between grid points and along
# the end segments beyond them, as the model reads the table
proc model::invert {grid_low grid_high table time} {
    set count [llength $table]
    if {$count < 2} {
        error "a table needs two points"
    }
    set k 0
    while {$k < $count - 2 && [lindex $table [expr {$k + 1}]] > $time} {
        incr k
    }
    set t0 [lindex $table $k]
    set t1 [lindex $table [expr {$k + 1}]]
    if {$t0 == $t1} {
        error "the table is flat at point $k"
    }
    set position [expr {$k + ($time - $t0) / ($t1 - $t0)}]
    return [expr {$grid_low + ($grid_high - $grid_low) * $position / ($count - 1)}]
}

# a grid table at fraction u, linear between grid points and along the end segments beyond them
proc model::grid_at {grid_low grid_high table u} {
    set count [llength $table]
    if {$count < 2} {
        error "a table needs two points"
    }
    set position [expr {($u - $grid_low) / ($grid_high - $grid_low) * ($count - 1)}]
    set k [expr {min(max(int(floor($position)), 0), $count - 2)}]
    set t0 [lindex $table $k]
    return [expr {$t0 + ([lindex $table [expr {$k + 1}]] - $t0) * ($position - $k)}]
}

# time from which a later discharge from a lower start keeps within tolerance of the offset it has
# at its end against the first discharge: the mid nodes have settled by then
proc model::settle_time {times node legs reference_times reference_node tolerance} {
    set offsets {}
    set moments {}
    foreach time $times value $node {
        if {$time <= $legs} {
            continue
        }
        if {[catch {model::last_fall $reference_times $reference_node $value} passed]} {
            continue
        }
        lappend moments [expr {$time - $legs}]
        lappend offsets [expr {$passed - $time}]
    }
    if {[llength $offsets] < 2} {
        error "the discharges do not overlap"
    }
    set final [lindex $offsets end]
    set settle [lindex $moments end]
    for {set k [expr {[llength $offsets] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $offsets $k] - $final) > $tolerance} {
            break
        }
        set settle [lindex $moments $k]
    }
    return $settle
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
    variable points
    if {[llength $supplies] != 3 || [llength $trajectories] != 3 || [llength $starts] != 3} {
        error "three supplies expected"
    }
    set lines [list $magic]
    foreach supply $supplies {
        set fields {}
        foreach name {vdd threshold det_delay_ns det_rise_ns insertion_ns tap_ns units} {
            if {![dict exists $supply $name]} {
                error "supply without $name"
            }
            lappend fields [format %.9g [dict get $supply $name]]
        }
        foreach name {recorded drops} {
            if {![dict exists $supply $name] || [llength [dict get $supply $name]] != $points} {
                error "supply without $points $name"
            }
            lappend fields {*}[lmap value [dict get $supply $name] {format %.9g $value}]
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
