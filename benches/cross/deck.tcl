namespace eval cross {
    variable clock 62.5e-9
    variable edge 1e-9
}

# piecewise-linear source text from a list of {time level} steps, levels in units of vdd
proc cross::pwl {steps} {
    variable edge
    set previous "{[lindex $steps 0 1]*vdd}"
    set points [list 0 $previous]
    foreach step [lrange $steps 1 end] {
        lassign $step time level
        lappend points [format %.6e $time] $previous [format %.6e [expr {$time + $edge}]] "{$level*vdd}"
        set previous "{$level*vdd}"
    }
    return "pwl([join $points { }])"
}

# times of the reset, ten LSB-first bits and conn, in clocks
proc cross::sequence {code} {
    variable clock
    if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
        error "code out of range: $code"
    }
    set rst [list {0 1} [list [expr {16 * $clock}] 0]]
    set set_line {{0 0}}
    set share {{0 0}}
    set bit [list [list 0 [expr {$code & 1}]]]
    for {set k 0} {$k < 10} {incr k} {
        set slot [expr {(16 + 16 * $k) * $clock}]
        lappend set_line [list $slot 1] [list [expr {$slot + 7 * $clock}] 0]
        lappend share [list [expr {$slot + 8 * $clock}] 1] [list [expr {$slot + 15 * $clock}] 0]
        if {$k > 0} {
            lappend bit [list [expr {$slot - $clock}] [expr {($code >> $k) & 1}]]
        }
    }
    set clr [list {0 1} [list [expr {176 * $clock}] 0]]
    set conn [list {0 0} [list [expr {177 * $clock}] 1]]

    # the plate of the stack-alone bench is charged from the first clock until the last share
    set charge [list {0 0} [list $clock 1] [list [expr {175 * $clock}] 0]]
    return [dict create rst $rst set $set_line bit $bit share $share swap {{0 0}} clr $clr conn $conn \
        charge $charge conn_time [expr {177 * $clock}]]
}

# one discharge deck; start is dac (the DAC sets the node) or plate (a kit MIM charged through a switch)
proc cross::deck {title header netlist code select stop data {moved {}} {start dac} {includes {}}
        {vectors {v(node) v(vth) v(conn)}}} {
    if {$start ni {dac plate}} {
        error "unknown start: $start"
    }
    set sequence [cross::sequence $code]
    set lines [list $title ".include \"$header\""]
    foreach line $moved {
        lappend lines $line
    }
    lappend lines ".option gmin=1e-15 reltol=1e-5" ".include \"$netlist\""
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" "vsup vdd 0 {vdd}" \
        "xstack vdd 0 node clr [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg_en $i}]] mitdrop_stack" \
        "xdivider vdd 0 vth mitdrop_divider" "xbias vdd 0 pbias mitdrop_bias" \
        "xdetector vdd 0 node vth pbias det mitdrop_detector" \
        "xloadp detb det vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "xloadn detb det 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" ""

    set drivers {clr conn}
    if {$start eq "dac"} {
        lappend lines "xdac vdd 0 rst set bit share swap conn node mitdrop_dac" ""
        lappend drivers rst set bit share swap
    } else {
        # four kit MIM units of about 0.5 pF, charged while clr holds the node, then joined to it
        foreach part {a b c d} {
            lappend lines "xplate$part plate 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1"
        }
        lappend lines "vstart start 0 {$code/1024*vdd}" \
            [cross::gate charge start plate] [cross::gate conn plate node] ""
        lappend drivers charge
    }

    # drivers with ns edges through 1 kOhm
    foreach name $drivers {
        lappend lines "v$name ${name}_source 0 [cross::pwl [dict get $sequence $name]]" \
            "r$name ${name}_source $name 1k"
        if {$name in {charge conn} && $start eq "plate"} {
            lappend lines "v${name}_bar ${name}_bar_source 0 [cross::pwl [lmap step [dict get $sequence $name] \
                {list [lindex $step 0] [expr {1 - [lindex $step 1]}]}]]" \
                "r${name}_bar ${name}_bar_source ${name}_bar 1k"
        }
    }
    for {set i 0} {$i < 8} {incr i} {
        set level [expr {$i <= $select ? 1 : 0}]
        lappend lines "vleg_en$i leg_en${i}_source 0 {$level*vdd}" "rleg_en$i leg_en${i}_source leg_en$i 1k"
    }

    # reltol 1e-5 and steps of 1/4000 of the window hold the crossing time to about 0.01%,
    # below the smallest step between codes (about 0.03% at ss and 0 C)
    set step [format %.3e [expr {$stop / 4000.0}]]
    lappend lines "" ".control" "set num_threads=1" "save $vectors" \
        "tran $step [format %.4e $stop] 0 $step" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data $vectors" "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# transmission gate between two nets, on while name is high
proc cross::gate {name from to} {
    return [join [list \
        "x${name}n $from $name $to 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "x${name}p $from ${name}_bar $to vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"] \
        "\n"]
}
