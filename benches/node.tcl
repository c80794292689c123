set here [file dirname [info script]]
source [file join $here .. measure crossing.tcl]
source [file join $here .. measure node.tcl]

# r at each supply so that r times vdd is the same 712.8 mV (hot corners 784 mV) and every
# code is a multiple of 4; the mid supply takes the nearest multiple of 4
set supplies {low 1.62 mid 1.8 high 1.98}
set target_count 3200
set edge 1e-9

proc setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default ne {}} {
        return $default
    }
    error "$name is not set"
}

set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set temperature [setting SIGNOFF_TEMP]

# bench settings from the tolerance study in the design notes
set reltol [setting NODE_RELTOL 1e-5]
set max_step [setting NODE_STEP 100e-9]
set options [setting NODE_OPTIONS "abstol=1e-15 vntol=1e-9 chgtol=1e-18"]

# the logic enables the legs 16 clocks after conn; NODE_LEGS_DELAY moves that edge for a study
# studies only: loads taken off the node (no_detector; fixed_legs for leg enables at 1.8 V at
# every supply; fixed_dac for the DAC and its controls on 1.8 V with the mid codes at every
# supply; fixed_vth for the detector's reference from a divider on 1.8 V) and the DAC roles run
set loads [setting NODE_LOADS all]
set roles [setting NODE_ROLES {0 1}]
set legs_delay [setting NODE_LEGS_DELAY 16]
if {$loads ni {all no_detector fixed_legs fixed_dac fixed_vth}} {
    error "NODE_LOADS must be all, no_detector, fixed_legs, fixed_dac or fixed_vth, not '$loads'"
}
if {0 ni $roles || [llength [lsort -unique $roles]] != [llength $roles] || [llength [lsearch -all -not $roles {[01]}]]} {
    error "NODE_ROLES must hold role 0 and may hold role 1, not '$roles'"
}

set chan [open $netlist r]
set cells [read $chan]
close $chan
foreach name {mitdrop_dac mitdrop_stack mitdrop_detector mitdrop_bias mitdrop_divider} {
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $cells]} {
        error "$netlist has no subcircuit $name"
    }
}

# work limit: the stack's device instances summed over every circuit of the bench; the
# extracted stack has one instance a finger, and one set of decks at tt took more than an
# hour of CPU on it, so such a netlist is refused rather than left to time out
set device_limit [setting NODE_DEVICE_LIMIT 4000]
set stack_devices 0
set inside 0
foreach line [split $cells "\n"] {
    if {[regexp -nocase {^\.subckt\s+mitdrop_stack\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        break
    } elseif {$inside && [regexp -nocase {^[xm]} $line]} {
        incr stack_devices
    }
}
set circuits [expr {1 + 6 + 2 * 3 * [llength $roles]}]
if {$stack_devices * $circuits > $device_limit} {
    error "the node bench was not run: its $circuits circuits hold [expr {$stack_devices * $circuits}] stack device instances ($stack_devices a stack), over its limit of $device_limit"
}

if {$temperature >= 50} {
    set r_of {low 484 mid 436 high 396}
} else {
    set r_of {low 440 mid 396 high 360}
}

# control edges of one conversion and its discharge, in clocks
proc pwl {steps level} {
    global edge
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

proc controls {code} {
    set clock $::node::clock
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
    return [dict create rst $rst set $set_line bit $bit share $share clr $clr conn $conn]
}

proc conn_time {} {
    return [expr {177 * $::node::clock}]
}

# one circuit: the real DAC, stack, detector, bias and divider on their own supply
proc circuit {name supply vdd code swap select} {
    global loads
    set dac_supply [expr {$loads eq "fixed_dac" ? "mid" : $supply}]
    set dac_level [expr {$loads eq "fixed_dac" ? 1.8 : $vdd}]
    set lines [list "* $name: code $code, swap $swap, $vdd V" \
        "xdac_$name $dac_supply 0 rst_$name set_$name bit_$name share_$name swap_$name conn_$name node_$name mitdrop_dac" \
        "xstack_$name $supply 0 node_$name clr_$name [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg${i}_$name}]] pbias_$name mitdrop_stack" \
        "xdiv_$name $supply 0 vth_$name mitdrop_divider" \
        "xbias_$name $supply 0 pbias_$name mitdrop_bias"]
    if {$loads eq "fixed_vth"} {
        lappend lines "xdivf_$name mid 0 vthf_$name mitdrop_divider" \
            "xdet_$name $supply 0 node_$name vthf_$name pbias_$name det_$name mitdrop_detector" \
            "cdet_$name det_$name 0 2f"
    } elseif {$loads ne "no_detector"} {
        lappend lines "xdet_$name $supply 0 node_$name vth_$name pbias_$name det_$name mitdrop_detector" \
            "cdet_$name det_$name 0 2f"
    }
    set sequence [controls $code]
    foreach signal {rst set bit share clr conn} {
        set level [expr {$signal eq "clr" ? $vdd : $dac_level}]
        lappend lines "v${signal}_$name ${signal}_source_$name 0 [pwl [dict get $sequence $signal] $level]" \
            "r${signal}_$name ${signal}_source_$name ${signal}_$name 1k"
    }
    lappend lines "vswap_$name swap_source_$name 0 [expr {$swap * $dac_level}]" "rswap_$name swap_source_$name swap_$name 1k"
    for {set i 0} {$i < 8} {incr i} {
        set level [expr {$i > $select ? 0 : $loads eq "fixed_legs" ? 1.8 : $vdd}]
        if {$::legs_delay > 0 && $level > 0 && $name ne "probe"} {
            set level [pwl [list {0 0} [list [expr {[conn_time] + $::legs_delay * $::node::clock}] 1]] $level]
        }
        lappend lines "vleg${i}_$name leg${i}_source_$name 0 $level" "rleg${i}_$name leg${i}_source_$name leg${i}_$name 1k"
    }
    return [join $lines "\n"]
}

# ends: for each circuit its detector output, node, threshold and supply; the run ends once
# the legs run and every node is below its threshold with its detector fallen through half
# supply (a bench-only flag that no device sees), since det can fall a little before the node
# crosses
proc run_deck {name supplies_used body stop step vectors {ends {}}} {
    global folder header netlist reltol options legs_delay
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    set log [file join $folder $name.log]
    file delete -force $data
    set lines [list "node $name" ".include \"$header\"" ".include \"$netlist\"" \
        ".option gmin=1e-15 reltol=$reltol $options" ""]
    foreach {supply vdd} $supplies_used {
        lappend lines "v$supply $supply 0 $vdd"
    }
    set halt {}
    if {[llength $ends]} {
        set armed [expr {[conn_time] + $legs_delay * $::node::clock + 1e-6}]
        set fallen [lmap {signal node threshold vdd} $ends {
            string cat "(" $signal " < " [expr {$vdd / 2.0}] " ? 1 : 0) * (" $node " < " $threshold " ? 1 : 0)"
        }]
        append body "\nbarmed armed 0 v = time > [format %.6e $armed] ? 1 : 0" \
            "\nbfallen fallen 0 v = [join $fallen { * }]"
        set halt "stop when v(armed) gt 0.5 when v(fallen) gt 0.5"

        # a stop condition reads only saved vectors
        lappend vectors v(armed) v(fallen)
    }
    lappend lines "" $body "" ".control" "set num_threads=1" "save [join $vectors { }]" $halt \
        "tran $step [format %.4e $stop] 0 $step" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $data [join $vectors { }]" "quit" ".endc" ".end"
    set chan [open $deck w]
    puts $chan [join $lines "\n"]
    close $chan
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" -o "$3"} ngspice $folder $deck $log} message]} {
        error "ngspice failed on $deck: $message"
    }
    if {![file exists $data]} {
        error "ngspice wrote no data for $deck, see $log"
    }
    set table [cross::read_table $data]
    set last [lindex [dict get $table time] end]
    set halted [expr {[llength $ends] && [lindex [dict get $table v(fallen)] end] > 0.5}]
    if {$last < 0.999 * $stop && !$halted} {
        error "$deck stopped at $last s of $stop s, see $log"
    }
    return $table
}

# select at the mid supply, as the step bench picks it; a study may fix it to skip the probe
set vdd_mid [dict get $supplies mid]
set r_mid [dict get $r_of mid]
set fixed [setting NODE_SELECT none]
if {$fixed ne "none"} {
    lassign [split $fixed :] select expected_us
    set expected [expr {$expected_us * 1e-6}]
} else {
    # a short window first, the long one only where the crossing is slow
    foreach probe_stop {500e-6 4e-3} {
        set probe [run_deck probe [list mid $vdd_mid] [circuit probe mid $vdd_mid $r_mid 0 7] $probe_stop 200e-9 \
            {v(node_probe) v(vth_probe)} [expr {$loads eq "no_detector" ? {} : [list v(det_probe) v(node_probe) v(vth_probe) $vdd_mid]}]]
        set times [dict get $probe time]
        if {![catch {node::falling_crossing $times [dict get $probe v(node_probe)] [dict get $probe v(vth_probe)] \
            [conn_time]} crossing]} {
            break
        }
        if {$probe_stop == 4e-3} {
            error "probe: $crossing"
        }
    }
    set select [node::select_for [expr {($crossing - [conn_time]) / $::node::clock}] $target_count]
    set expected [expr {($crossing - [conn_time]) * (1 << (7 - $select))}]
}
puts stderr "select $select, [format %.1f [expr {$expected * 1e6}]] us expected at r = $r_mid"

# one deck a supply, every role at r, 3r/4 and r/2, the mid supply also at a larger r for S;
# the circuits carry the same names in every deck, so a mismatch seed draws the same die at each supply
set detector [expr {$loads ne "no_detector"}]
set stop [expr {[conn_time] + max(40e-6, 1.6 * $expected)}]
set scaled [expr {$r_mid + 8}]
set names {}
foreach {supply vdd} $supplies {
    set r [dict get $r_of [expr {$loads eq "fixed_dac" ? "mid" : $supply}]]
    set jobs {}

    # the mid supply serves S alone, so it runs in role 0 only
    foreach swap [expr {$supply eq "mid" ? 0 : $roles}] {
        set index 0
        foreach code [node::codes $r] {
            incr index
            lappend jobs ${supply}_s${swap}_$index s${swap}_$index $code $swap
        }
    }
    if {$supply eq "mid"} {
        set index 0
        foreach code [node::codes $scaled] {
            incr index
            lappend jobs scaled_s0_$index x0_$index $code 0
        }
    }

    set body {}
    set vectors {}
    foreach {name local code swap} $jobs {
        lappend names $name
        dict set meta $name [list $supply $vdd $code $swap]
        append body [circuit $local $supply $vdd $code $swap $select] "\n"
        lappend vectors v(node_$local) v(vth_$local) v(xdac_$local.c1) v(xdac_$local.c2)
        if {$detector} {
            lappend vectors v(det_$local)
        }
    }
    if {$detector && $supply eq "low"} {
        lappend vectors v(xdet_s0_1.tail)
    }
    set ends {}
    if {$detector} {
        foreach {name local code swap} $jobs {
            lappend ends v(det_$local) v(node_$local) v(vth_$local) $vdd
        }
    }
    set table [run_deck node_$supply $supplies $body $stop $max_step $vectors $ends]
    set times [dict get $table time]

    # starts after conn, crossings and detector delay
    set start_time [expr {[conn_time] + 5e-9}]
    foreach {name local code swap} $jobs {
        set node_wave [dict get $table v(node_$local)]
        set vth_wave [dict get $table v(vth_$local)]
        set cross [node::falling_crossing $times $node_wave $vth_wave $start_time]
        set plate [dict get $table v(xdac_$local.c[expr {$swap ? 1 : 2}])]
        dict set result $name plate [cross::value_at $times $plate [expr {[conn_time] - 10e-9}]]
        dict set result $name start [node::peak $times $node_wave $start_time [expr {$start_time + 300e-9}]]
        dict set result $name threshold [cross::value_at $times $vth_wave $cross]
        dict set result $name cross [expr {$cross - [conn_time]}]
        if {$detector} {
            set det_wave [dict get $table v(det_$local)]
            set half [lmap value $det_wave {expr {$vdd / 2.0}}]
            set fall [node::falling_crossing $times $det_wave $half [expr {$start_time + 1e-6}]]
            dict set result $name delay [expr {$fall - $cross}]
        }
    }

    # tail headroom with the node at its highest start at the low supply
    if {$detector && $supply eq "low"} {
        set headroom [cross::value_at $times [lmap tail [dict get $table v(xdet_s0_1.tail)] {expr {$vdd - $tail}}] \
            [expr {[conn_time] + 1e-6}]]
    }
}

# ratio at each supply and role, S at the mid supply, and the change across the supply range
proc ratio_of {prefix} {
    global result
    return [node::ratio [lmap index {1 2 3} {dict get $result ${prefix}_$index cross}]]
}
foreach {supply vdd} $supplies {
    foreach swap [expr {$supply eq "mid" ? 0 : $roles}] {
        dict set ratios $supply $swap [ratio_of ${supply}_s$swap]
    }
}
set scale [expr {double($scaled) / $r_mid}]
set sensitivity [node::sensitivity [dict get $ratios mid 0] [ratio_of scaled_s0] $scale]
set vdd_low [dict get $supplies low]
set vdd_high [dict get $supplies high]
set worst 0
foreach swap $roles {
    set change [node::percent_per_volt [dict get $ratios low $swap] [dict get $ratios high $swap] \
        $sensitivity $vdd_low $vdd_high]
    dict set changes $swap $change
    set worst [expr {max($worst, $change)}]
}
set mean_low [expr {[tcl::mathop::+ {*}[lmap swap $roles {dict get $ratios low $swap}]] / [llength $roles]}]
set mean_high [expr {[tcl::mathop::+ {*}[lmap swap $roles {dict get $ratios high $swap}]] / [llength $roles]}]


puts "select = $select"
foreach name $names {
    lassign [dict get $meta $name] supply vdd code swap
    puts "code_$name = $code"
    puts "plate_${name}_mv = [format %.4f [expr {1e3 * [dict get $result $name plate]}]]"
    puts "start_${name}_mv = [format %.4f [expr {1e3 * [dict get $result $name start]}]]"
    puts "threshold_${name}_mv = [format %.4f [expr {1e3 * [dict get $result $name threshold]}]]"
    puts "cross_${name}_us = [format %.6f [expr {1e6 * [dict get $result $name cross]}]]"
    if {$detector} {
        puts "det_delay_${name}_ns = [format %.2f [expr {1e9 * [dict get $result $name delay]}]]"
    }
}
foreach {supply vdd} $supplies {
    foreach swap [expr {$supply eq "mid" ? 0 : $roles}] {
        puts "ratio_${supply}_s$swap = [format %.7f [dict get $ratios $supply $swap]]"
    }
}
puts "sensitivity_s = [format %.4f $sensitivity]"
foreach swap $roles {
    puts "ratio_delta_s${swap}_pct = [format %.4f [expr {100.0 * abs([dict get $ratios low $swap] / [dict get $ratios high $swap] - 1.0)}]]"
    puts "delta_s${swap}_pct_v = [format %.4f [dict get $changes $swap]]"
}
puts "delta_mean_pct_v = [format %.4f [node::percent_per_volt $mean_low $mean_high $sensitivity $vdd_low $vdd_high]]"
puts "delta_pct_v = [format %.4f $worst]"
if {$detector} {
    puts "tail_headroom_mv = [format %.1f [expr {1e3 * $headroom}]]"
}
