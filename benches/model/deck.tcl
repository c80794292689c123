namespace eval modeldeck {
    variable clock 62.5e-9
    variable edge 1e-9
    variable period 180
}

# points of a piecewise-linear source from {time state} steps, states 0 or 1 scaled to level volts
proc modeldeck::points {steps level} {
    variable edge
    set value [expr {[lindex $steps 0 1] * $level}]
    set points [list 0 $value]
    foreach step [lrange $steps 1 end] {
        lassign $step time state
        lappend points [format %.6e $time] $value
        set value [expr {$state * $level}]
        lappend points [format %.6e [expr {$time + $edge}]] $value
    }
    return $points
}

proc modeldeck::pwl {steps level} {
    return "pwl([join [modeldeck::points $steps $level] { }])"
}

# controls of back-to-back conversions, one every period clocks
proc modeldeck::conversions {codes} {
    variable clock
    variable period
    set offset 0.0
    set merged [dict create rst {{0 1}} set {{0 0}} bit {{0 0}} share {{0 0}}]
    foreach code $codes {
        set sequence [cross::sequence $code]
        foreach name {rst set bit share} {
            set steps [dict get $sequence $name]
            set first [lindex $steps 0 1]
            dict lappend merged $name [list [expr {$offset + 1e-9}] $first]
            foreach step [lrange $steps 1 end] {
                lassign $step time state
                dict lappend merged $name [list [expr {$offset + $time}] $state]
            }
        }
        set offset [expr {$offset + $period * $clock}]
    }
    return $merged
}

# time at which conversion number index holds the result of bit slot (-1 for the reset plates)
proc modeldeck::reading {index {slot 9}} {
    variable clock
    variable period
    return [expr {($index * $period + 16 + 16 * $slot + 15.5) * $clock}]
}

# the DAC alone at each supply in both roles, converting codes one after another; conn stays
# off and the node pin sits at vss, as the cleared node does during a conversion
proc modeldeck::dac {header netlist supplies codes data} {
    variable clock
    variable period
    set controls [modeldeck::conversions $codes]
    set lines [list "model dac conversions" ".include \"$header\"" \
        ".option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-9" ".include \"$netlist\"" ""]
    set vectors {}
    set index 0
    foreach vdd $supplies {
        lappend lines "vsup$index sup$index 0 $vdd"
        foreach name {rst set bit share} {
            lappend lines "v${name}$index ${name}_source$index 0 [modeldeck::pwl [dict get $controls $name] $vdd]" \
                "r${name}$index ${name}_source$index ${name}$index 1k"
        }
        foreach role {0 1} {
            set dac x${index}_$role
            lappend lines "vswap${index}_$role swap_source${index}_$role 0 [expr {$role * $vdd}]" \
                "rswap${index}_$role swap_source${index}_$role swap${index}_$role 1k" \
                "vconn${index}_$role conn_source${index}_$role 0 0" \
                "rconn${index}_$role conn_source${index}_$role conn${index}_$role 1k" \
                "$dac sup$index 0 rst$index set$index bit$index share$index swap${index}_$role conn${index}_$role 0 mitdrop_dac"
            lappend vectors "v($dac.c[expr {$role ? 1 : 2}])"
        }
        incr index
    }
    set stop [format %.4e [expr {[llength $codes] * $period * $clock}]]
    lappend lines "" ".control" "set num_threads=1" "save [join $vectors { }]" "tran 20n $stop 0 1u" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data [join $vectors { }]" "quit" ".endc" ".end"
    return [list [join $lines "\n"] $vectors]
}

# controls of a conversion cut to its top bits: a code whose bits below lowest are zero needs only
# the slots from lowest up after the plates are reset, and the legs start 16 clocks after conn
proc modeldeck::short_sequence {code {lowest 7}} {
    variable clock
    if {$code & ((1 << $lowest) - 1) || $code < 0 || $code > 1023} {
        error "a short conversion takes only bits $lowest to 9, not code $code"
    }
    set rst [list {0 1} [list [expr {16 * $clock}] 0]]
    set set_line {{0 0}}
    set share {{0 0}}
    set bit [list [list 0 [expr {($code >> $lowest) & 1}]]]
    for {set k $lowest} {$k < 10} {incr k} {
        set slot [expr {(16 * ($k - $lowest + 1)) * $clock}]
        lappend set_line [list $slot 1] [list [expr {$slot + 7 * $clock}] 0]
        lappend share [list [expr {$slot + 8 * $clock}] 1] [list [expr {$slot + 15 * $clock}] 0]
        if {$k > $lowest} {
            lappend bit [list [expr {$slot - $clock}] [expr {($code >> $k) & 1}]]
        }
    }
    set end [expr {16 * (11 - $lowest)}]
    set conn_time [expr {($end + 1) * $clock}]
    return [dict create rst $rst set $set_line bit $bit share $share \
        clr [list {0 1} [list [expr {$end * $clock}] 0]] conn [list {0 0} [list $conn_time 1]] \
        run [list {0 0} [list [expr {$conn_time + 16 * $clock}] 1]] conn_time $conn_time]
}

# one node chain with every real load; its sources are set by each run of a session
proc modeldeck::node_circuit {title header netlist {temperature {}} {reltol 1e-4}} {
    set lines [list $title ".include \"$header\""]
    if {$temperature ne {}} {
        lappend lines ".temp $temperature"
    }
    lappend lines ".option gmin=1e-15 reltol=$reltol abstol=1e-15 vntol=1e-9" ".include \"$netlist\"" "" \
        "vsup sup 0 1.8" \
        "xdac sup 0 rst set bit share swap conn node mitdrop_dac" \
        "xstack sup 0 node clr [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg$i}]] pbias mitdrop_stack" \
        "xdivider sup 0 vth mitdrop_divider" "xbias sup 0 pbias mitdrop_bias" \
        "xdetector sup 0 node vth pbias det mitdrop_detector" \
        "xloadp detb det sup sup sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "xloadn detb det 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    foreach name [concat {rst set bit share clr conn} [lmap i {0 1 2 3 4 5 6 7} {string cat leg$i}]] {
        lappend lines "v$name ${name}_source 0 pwl(0 0 1 0)" "r$name ${name}_source $name 1k"
    }

    # the arming time is a dc level in us that a B source compares with time, because a pwl
    # source would add breakpoints and move the time steps against separate runs. A run halts
    # below the threshold only once det has fallen too, because at 70 C the node passes 0.95 of
    # the threshold before the detector's delay is over.
    lappend lines "vswap swap_source 0 0" "rswap swap_source swap 1k" \
        "varm arm 0 0" "barmed armed 0 v = time > 1e-6 * v(arm) ? 1 : 0" \
        "bbelow below 0 v = (v(node) < 0.95 * v(vth) ? 1 : 0) * (v(det) < 0.5 * v(sup) ? 1 : 0)"
    return $lines
}

# control lines of one transient on the node circuit. The supply and every level are numbers,
# because the circuit is not parsed again between runs. halt is below (the node under 0.95 of
# its threshold and det low) or threshold (the node under vth).
proc modeldeck::node_run {supply sequence select stop step halt vectors data} {
    set lines [list "alter vsup dc = $supply"]
    foreach name {rst set bit share clr conn} {
        lappend lines "alter @v$name\[pwl\] = \[ [join [modeldeck::points [dict get $sequence $name] $supply] { }] \]"
    }
    set run [modeldeck::points [dict get $sequence run] $supply]
    for {set i 0} {$i < 8} {incr i} {
        set points [expr {$i > $select ? {0 0 1 0} : $run}]
        lappend lines "alter @vleg$i\[pwl\] = \[ [join $points { }] \]"
    }
    set legs [lindex [dict get $sequence run] end 0]
    switch -- $halt {
        below {
            set armed [expr {$legs + 1e-6}]
            set condition "v(below) gt 0.5"
        }
        threshold {
            set armed $legs
            set condition "v(node) lt v(vth)"
        }
        default {
            error "unknown halt: $halt"
        }
    }
    set step [format %.3e $step]
    lappend lines "alter varm dc = [format %.6f [expr {1e6 * $armed}]]" "delete all" \
        "stop when v(armed) gt 0.5 when $condition" "tran $step [format %.4e $stop] 0 $step" \
        "wrdata $data [join $vectors { }]" "destroy all"
    return $lines
}

# one ngspice process for a circuit and its runs
proc modeldeck::session {lines saved runs} {
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $saved { }]"
    foreach run $runs {
        lappend lines {*}$run
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# the phase line loaded as in the core, one tap a run; one line a circuit, because the operating
# point of several lines in one deck took several times their sum
proc modeldeck::phase_circuit {header netlist core} {
    set lines [list "model phase" ".include \"$header\"" ".option gmin=1e-15 reltol=1e-4" \
        ".include \"$netlist\"" ".include \"$core\"" "" "vsup sup 0 1.8" \
        "vin in_s 0 pwl(0 0 1 0)" "rin in_s in_r 1k" "xdin sup 0 in_r in mitdrop_core_drive"]
    set selects {}
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend lines "vph$bit ph${bit}_s 0 0" "rph$bit ph${bit}_s ph$bit 1k"
        lappend selects ph$bit
    }
    lappend lines "xline sup 0 in [join $selects { }] out mitdrop_phase"
    for {set leg 0} {$leg < 8} {incr leg} {
        lappend lines "xleg$leg sup 0 sup out leg$leg mitdrop_core_and"
    }
    lappend lines "xdout sup 0 out logic mitdrop_core_drive"
    return $lines
}

proc modeldeck::phase_run {vdd tap stop data} {
    set lines [list "alter vsup dc = $vdd" "alter @vin\[pwl\] = \[ 0 0 2e-9 0 2.2e-9 $vdd \]"]
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend lines "alter vph$bit dc = [expr {(($tap >> $bit) & 1) * $vdd}]"
    }
    lappend lines "tran 0.1n [format %.4e $stop] 0 2n" "wrdata $data v(in) v(out)" "destroy all"
    return $lines
}
