namespace eval modeldeck {
    variable clock 62.5e-9
    variable edge 1e-9
    variable period 180
}

# piecewise-linear source from {time state} steps, states 0 or 1 scaled to level volts
proc modeldeck::pwl {steps level} {
    variable edge
    set value [expr {[lindex $steps 0 1] * $level}]
    set points [list 0 $value]
    foreach step [lrange $steps 1 end] {
        lassign $step time state
        lappend points [format %.6e $time] $value
        set value [expr {$state * $level}]
        lappend points [format %.6e [expr {$time + $edge}]] $value
    }
    return "pwl([join $points { }])"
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

# controls of a conversion cut to its top bits: codes with bits 7 to 9 alone need only those three
# slots after the plates are reset, and the legs start 16 clocks after conn
proc modeldeck::short_sequence {code} {
    variable clock
    if {$code & 0x7f || $code < 0 || $code > 1023} {
        error "a short conversion takes only bits 7 to 9, not code $code"
    }
    set rst [list {0 1} [list [expr {16 * $clock}] 0]]
    set set_line {{0 0}}
    set share {{0 0}}
    set bit [list [list 0 [expr {($code >> 7) & 1}]]]
    foreach k {7 8 9} {
        set slot [expr {(16 * ($k - 6)) * $clock}]
        lappend set_line [list $slot 1] [list [expr {$slot + 7 * $clock}] 0]
        lappend share [list [expr {$slot + 8 * $clock}] 1] [list [expr {$slot + 15 * $clock}] 0]
        if {$k > 7} {
            lappend bit [list [expr {$slot - $clock}] [expr {($code >> $k) & 1}]]
        }
    }
    set conn_time [expr {65 * $clock}]
    return [dict create rst $rst set $set_line bit $bit share $share \
        clr [list {0 1} [list [expr {64 * $clock}] 0]] conn [list {0 0} [list $conn_time 1]] \
        run [list {0 0} [list [expr {$conn_time + 16 * $clock}] 1]] conn_time $conn_time]
}

# whole node chains after a short conversion, one a supply; the run ends once every node is
# below 0.95 of its threshold, or at stop
proc modeldeck::chains {title header netlist supplies codes select {temperature {}}} {
    set sequence [modeldeck::short_sequence [lindex $codes 0]]
    set lines [list $title ".include \"$header\""]
    if {$temperature ne {}} {
        lappend lines ".temp $temperature"
    }
    lappend lines ".option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-9" ".include \"$netlist\"" ""
    set vectors {}
    set below {}
    set index 0
    set pairs {}
    foreach vdd $supplies {
        foreach code $codes {
            lappend pairs $vdd $code
        }
    }
    foreach {vdd code} $pairs {
        set sequence [modeldeck::short_sequence $code]
        set n $index
        lappend lines "vsup$n sup$n 0 $vdd" \
            "xdac$n sup$n 0 rst$n set$n bit$n share$n swap$n conn$n node$n mitdrop_dac" \
            "xstack$n sup$n 0 node$n clr$n [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg${i}_$n}]] pbias$n mitdrop_stack" \
            "xdivider$n sup$n 0 vth$n mitdrop_divider" "xbias$n sup$n 0 pbias$n mitdrop_bias" \
            "xdetector$n sup$n 0 node$n vth$n pbias$n det$n mitdrop_detector" \
            "xloadp$n detb$n det$n sup$n sup$n sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
            "xloadn$n detb$n det$n 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
        foreach name {rst set bit share clr conn} {
            lappend lines "v$name$n ${name}_source$n 0 [modeldeck::pwl [dict get $sequence $name] $vdd]" \
                "r$name$n ${name}_source$n $name$n 1k"
        }
        lappend lines "vswap$n swap_source$n 0 0" "rswap$n swap_source$n swap$n 1k"
        for {set i 0} {$i < 8} {incr i} {
            set source [expr {$i > $select ? 0 : [modeldeck::pwl [dict get $sequence run] $vdd]}]
            lappend lines "vleg${i}_$n leg${i}_source$n 0 $source" "rleg${i}_$n leg${i}_source$n leg${i}_$n 1k"
        }
        lappend lines ""
        lappend vectors v(node$n) v(vth$n) v(det$n) v(xdac$n.c2)
        lappend below "(v(node$n) < 0.95 * v(vth$n) ? 1 : 0)"
        incr index
    }
    set armed [expr {[lindex [dict get $sequence run] end 0] + 1e-6}]
    lappend lines "barmed armed 0 v = time > [format %.6e $armed] ? 1 : 0" \
        "bbelow below 0 v = [join $below { * }]"
    return [list $lines $vectors $sequence]
}

proc modeldeck::finish {lines vectors stop step data} {
    set saved [concat $vectors v(armed) v(below)]
    set step [format %.3e $step]
    lappend lines "" ".control" "set num_threads=1" "save [join $saved { }]" \
        "stop when v(armed) gt 0.5 when v(below) gt 0.5" \
        "tran $step [format %.4e $stop] 0 $step" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data [join $vectors { }]" "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# the phase line at one supply and tap, loaded as in the core; one deck each, because the
# operating point of several lines in one deck took several times their sum
proc modeldeck::phase {header netlist core vdd tap stop data} {
    set lines [list "model phase tap $tap" ".include \"$header\"" ".option gmin=1e-15 reltol=1e-4" \
        ".include \"$netlist\"" ".include \"$core\"" "" "vsup sup 0 $vdd" \
        "vin in_s 0 pwl(0 0 2n 0 2.2n $vdd)" "rin in_s in_r 1k" "xdin sup 0 in_r in mitdrop_core_drive"]
    set selects {}
    for {set bit 0} {$bit < 9} {incr bit} {
        lappend lines "vph$bit ph${bit}_s 0 [expr {(($tap >> $bit) & 1) * $vdd}]" "rph$bit ph${bit}_s ph$bit 1k"
        lappend selects ph$bit
    }
    lappend lines "xline sup 0 in [join $selects { }] out mitdrop_phase"
    for {set leg 0} {$leg < 8} {incr leg} {
        lappend lines "xleg$leg sup 0 sup out leg$leg mitdrop_core_and"
    }
    lappend lines "xdout sup 0 out logic mitdrop_core_drive" "" ".control" "set num_threads=1" \
        "save v(in) v(out)" "tran 0.1n [format %.4e $stop] 0 2n" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data v(in) v(out)" "quit" ".endc" ".end"
    return [join $lines "\n"]
}
