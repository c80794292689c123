namespace eval cross {
    variable clock 62.5e-9
    variable edge 1e-9
}

# points of a piecewise-linear source from a list of {time level} steps, levels in units of vdd,
# as parameter expressions or, given the supply, as numbers
proc cross::points {steps {supply {}}} {
    variable edge
    set points {}
    set previous {}
    foreach step $steps {
        lassign $step time level
        set value [expr {$supply eq {} ? "{$level*vdd}" : [format %.6g [expr {$level * $supply}]]}]
        if {$previous eq {}} {
            lappend points 0 $value
        } else {
            lappend points [format %.6e $time] $previous [format %.6e [expr {$time + $edge}]] $value
        }
        set previous $value
    }
    return $points
}

# piecewise-linear source text from a list of {time level} steps, levels in units of vdd
proc cross::pwl {steps} {
    return "pwl([join [cross::points $steps] { }])"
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

    # the stack-alone node is released by clr early and held at its start until conn would rise
    set plate_clr [list {0 1} [list [expr {16 * $clock}] 0]]
    set charge [list {0 0} [list [expr {16 * $clock}] 1] [list [expr {177 * $clock}] 0]]
    # the logic enables the legs 16 clocks after conn, once the detector has followed the node
    set run [list {0 0} [list [expr {193 * $clock}] 1]]
    return [dict create rst $rst set $set_line bit $bit share $share swap {{0 0}} clr $clr conn $conn \
        plate_clr $plate_clr charge $charge run $run conn_time [expr {177 * $clock}]]
}

# pbias for the stack alone: one unit of the bias mirror from kit devices, about 0.23 uA at 1.8 V
proc cross::kit_bias {} {
    return [list \
        "xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "xbiasr1 pbias bias1 0 sky130_fd_pr__res_high_po w=0.35 l=280 mult=1 m=1" \
        "xbiasr2 bias1 bias2 0 sky130_fd_pr__res_high_po w=0.35 l=280 mult=1 m=1" \
        "xbiasr3 bias2 0 0 sky130_fd_pr__res_high_po w=0.35 l=280 mult=1 m=1"]
}

# one discharge deck; start is dac (the DAC sets the node through its conn switch, the detector,
# bias and divider load it) or plate (the stack alone on kit MIM units, precharged through a kit
# nfet, with a kit pfet of the detector pair's size as its load)
# repeats: further discharges in the same ngspice process, each {code data supply}; only the
# start changes between them, and each transient begins from its own operating point
proc cross::deck {title header netlist code select stop data {moved {}} {start dac}
        {vectors {}} {step {}} {halt {}} {repeats {}}} {
    if {$start ni {dac plate}} {
        error "unknown start: $start"
    }
    if {$vectors eq {}} {
        set vectors [expr {$start eq "dac" ? {v(node) v(vth) v(conn)} : {v(node) v(charge)}}]
    }
    set sequence [cross::sequence $code]
    set lines [list $title ".include \"$header\""]
    foreach line $moved {
        lappend lines $line
    }
    # the node falls by well under 1 mV/us near the threshold, so the default abstol and vntol
    # would move the crossing by up to 1% with the step size, and reltol 1e-3 reversed codes
    # 480 and 512 at ff_hot, 0 C and 1.98 V
    lappend lines ".option gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-9" \
        ".include \"$netlist\"" "" "vsup vdd 0 {vdd}" \
        "xstack vdd 0 node clr [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg_en $i}]] pbias mitdrop_stack"

    if {$start eq "dac"} {
        lappend lines "xdac vdd 0 rst set bit share swap conn node mitdrop_dac" \
            "xdivider vdd 0 vth mitdrop_divider" "xbias vdd 0 pbias mitdrop_bias" \
            "xdetector vdd 0 node vth pbias det mitdrop_detector" \
            "xloadp detb det vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
            "xloadn detb det 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" ""
        set drivers {clr conn rst set bit share swap}
    } else {
        # four kit MIM units of about 0.5 pF; the load pfet is in inversion, the heaviest the pair can be
        foreach part {a b c d} {
            lappend lines "xplate$part node 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1"
        }
        lappend lines {*}[cross::kit_bias] \
            "xload vdd node vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58" \
            "vstart start 0 {$code/1024*vdd}" \
            "xcharge node charge start 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" ""
        set drivers {clr charge}
    }

    # drivers with ns edges through 1 kOhm
    foreach name $drivers {
        set steps [dict get $sequence [expr {$name eq "clr" && $start eq "plate" ? "plate_clr" : $name}]]
        lappend lines "v$name ${name}_source 0 [cross::pwl $steps]" \
            "r$name ${name}_source $name 1k"
    }
    for {set i 0} {$i < 8} {incr i} {
        if {$i > $select} {
            set source 0
        } elseif {$start eq "dac"} {
            set source [cross::pwl [dict get $sequence run]]
        } else {
            set source "{vdd}"
        }
        lappend lines "vleg_en$i leg_en${i}_source 0 $source" "rleg_en$i leg_en${i}_source leg_en$i 1k"
    }

    # halt: the run ends at the first point below this threshold (a vector or volts) once the
    # node is discharging; armed is a bench-only flag that no device sees
    # a stop condition reads only saved vectors, so armed and the threshold are saved too
    set saved $vectors
    set halting {}
    if {$halt ne {}} {
        set armed [expr {$start eq "dac" ? [lindex [dict get $sequence run] end 0] : [dict get $sequence conn_time]}]
        lappend lines "" "barmed armed 0 v = time > [format %.6e $armed] ? 1 : 0"
        lappend saved v(armed)
        if {![string is double -strict $halt] && $halt ni $saved} {
            lappend saved $halt
        }
        set halting [list "stop when v(armed) gt 0.5 when v(node) lt $halt"]
    }
    set saving "save [join $saved { }]"
    set control [list "" ".control" "set num_threads=1" $saving {*}$halting]

    if {$step eq {}} {
        set step [expr {$stop / 4000.0}]
    }
    set step [format %.3e $step]
    set analysis "tran $step [format %.4e $stop] 0 $step"
    lappend lines {*}$control $analysis \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data $vectors"

    # the expansion of the extracted stack's subcircuits takes about 24 s of every ngspice
    # process, so further codes reuse the parsed circuit
    foreach repeat $repeats {
        lassign $repeat other other_data supply
        if {$start eq "dac"} {
            set points [cross::points [dict get [cross::sequence $other] bit] $supply]
            set change "alter @vbit\[pwl\] = \[ [join $points { }] \]"
        } else {
            set change "alter @vstart\[dc\] = [format %.6g [expr {$other / 1024.0 * $supply}]]"
        }
        lappend lines "destroy all" "delete all" $change $saving {*}$halting $analysis "wrdata $other_data $vectors"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# runs a deck in folder, which ngspice may litter with model check files; returns the table it
# wrote and the cpu seconds it took
proc cross::simulate {folder name text data} {
    lassign [cross::session $folder $name $text [list $data]] tables used
    return [list [lindex $tables 0] $used]
}

# the same for a deck that writes several tables
proc cross::session {folder name text datas} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set times [file join $folder $name.cpu]
    file delete -force {*}$datas $times
    set chan [open $deck w]
    puts $chan $text
    close $chan
    if {[catch {exec sh -c {cd "$1" && /usr/bin/time -f %U+%S -o "$4" ngspice -b "$2" -o "$3"} \
            ngspice $folder $deck $log $times} message]} {
        error "ngspice failed on $deck: $message"
    }
    set chan [open $times r]
    set used [string trim [read $chan]]
    close $chan
    if {![regexp {^[0-9.]+\+[0-9.]+$} $used]} {
        error "$times: no cpu time"
    }
    set tables {}
    foreach data $datas {
        if {![file exists $data]} {
            error "ngspice wrote no data for $deck at [file tail $data], see $log"
        }
        lappend tables [cross::read_table $data]
    }
    return [list $tables [tcl::mathop::+ {*}[split $used +]]]
}
