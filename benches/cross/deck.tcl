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
    return [dict create rst $rst set $set_line bit $bit share $share clr $clr conn $conn \
        conn_time [expr {177 * $clock}]]
}

proc cross::deck {title header netlist code select stop data {moved {}} {start dac} {vectors {v(top) v(vth) v(conn)}}} {
    set sequence [cross::sequence $code]
    set lines [list $title ".include \"$header\""]
    foreach line $moved {
        lappend lines $line
    }
    lappend lines ".include \"$netlist\"" "" \
        "vsup vdd 0 {vdd}" \
        "xstack vdd 0 vdis conn clr [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg_en $i}]] top mitdrop_stack" \
        "xdiv vdd 0 vth mitdrop_divider" ""

    if {$start eq "dac"} {
        lappend lines "xdac vdd 0 rst set bit share vdis mitdrop_dac" ""
    } else {
        # bench-only start: C2 alone, charged through an ideal switch while clr is high
        foreach part {a b c d} {
            lappend lines "xc2$part vdis 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1"
        }
        lappend lines "vstart start 0 {$code/1024*vdd}" "sstart start vdis clr_source 0 precharge" \
            ".model precharge sw vt={vdd/2} vh=0.1 ron=100 roff=1e16" ""
    }

    # detector input gate, about 60 fF
    lappend lines "xload vdd top vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" ""

    # drivers with ns edges through 1 kOhm
    foreach name {rst set bit share clr conn} {
        lappend lines "v$name ${name}_source 0 [cross::pwl [dict get $sequence $name]]" \
            "r$name ${name}_source $name 1k"
    }
    for {set i 0} {$i < 8} {incr i} {
        set level [expr {$i <= $select ? 1 : 0}]
        lappend lines "vleg_en$i leg_en${i}_source 0 {$level*vdd}" "rleg_en$i leg_en${i}_source leg_en$i 1k"
    }

    # free steps in the discharge, bounded by the step argument
    set step [format %.3e [expr {$stop / 2000.0}]]
    lappend lines "" ".control" "set num_threads=1" "save $vectors" \
        "tran $step [format %.4e $stop]" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data $vectors" "quit" ".endc" ".end"
    return [join $lines "\n"]
}
