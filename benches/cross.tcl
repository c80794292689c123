set here [file dirname [info script]]
source [file join $here .. measure crossing.tcl]
source [file join $here cross deck.tcl]

# select target at 1.8 V and 35 C, from the unit characterisation: with the widest
# cold span (ss, 19.6x from 35 C and 1.8 V to 0 C and 1.62 V) and a landing up to
# sqrt(2) above it, 0 C and 1.62 V stays below 3.5 ms
set target 125e-6
set stop 8e-3
set codes {288 320 352 384 416 448 480 512}

# K of mitdrop_divider, the threshold of the stack-alone bench
set divider 0.1

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# --stack-alone: the stack is the only cell, on a kit MIM node with a kit load
set start dac
foreach argument $argv {
    switch -- $argument {
        --stack-alone {set start plate}
        default {error "unknown argument: $argument"}
    }
}

set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set vdd [setting SIGNOFF_VDD]
set corner [setting SIGNOFF_CORNER]

set chan [open $netlist r]
set cells [read $chan]
close $chan
set listed [expr {$start eq "dac" ? {mitdrop_stack mitdrop_dac mitdrop_divider mitdrop_bias mitdrop_detector} \
    : {mitdrop_stack}}]
foreach name $listed {
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $cells]} {
        error "$netlist has no subcircuit $name"
    }
}

# crossing time of one discharge, or an empty string when the node never crossed within the window
proc crossing {name table supply window} {
    global start divider
    set last [lindex [dict get $table time] end]
    if {$start eq "dac"} {
        set status [catch {cross::crossing_time $table $supply} time]
    } else {
        set status [catch {cross::crossing_time $table $supply {v(charge) fall} [expr {$divider * $supply}]} time]
    }
    if {$status} {
        if {$last < 0.999 * $window} {
            error "$name stopped at $last s of $window s without a crossing, see its log"
        }
        puts stderr "$name: $time"
        return {}
    }
    return $time
}

# discharges from the given codes in one ngspice process, each ending where the node falls
# through the threshold; returns their crossing times, empty where the node never crossed
set cpu 0.0
set runs 0
proc discharges {name codes select supply moved window step} {
    global folder header netlist start cpu runs divider
    set halt [expr {$start eq "dac" ? "v(vth)" : [format %.6f [expr {$divider * $supply}]]}]
    set datas [lmap code $codes {file join $folder ${name}_$code.txt}]
    set repeats [lmap code [lrange $codes 1 end] data [lrange $datas 1 end] {list $code $data $supply}]
    set text [cross::deck "cross $name" $header $netlist [lindex $codes 0] $select $window \
        [lindex $datas 0] $moved $start {} $step $halt $repeats]
    lassign [cross::session $folder $name $text $datas] tables used
    set cpu [expr {$cpu + $used}]
    incr runs
    return [lmap code $codes table $tables {crossing ${name}_$code $table $supply $window}]
}

# window for an expected crossing time
proc window {expected} {
    set conn [dict get [cross::sequence 512] conn_time]
    return [expr {$conn + max(20e-6, 4.0 * $expected)}]
}

# select at 1.8 V and 35 C from one discharge at the widest select, scaled by the legs'
# binary widths, as a production test sets it from one raw count
set moved {".temp 35" ".param vdd=1.8"}
set widest [lindex [discharges select7 512 7 1.8 $moved [window 200e-6] [expr {200e-6 / 1600}]] 0]
if {$widest eq {}} {
    error "select 7 gave no crossing at 1.8 V and 35 C within [format %.0f [expr {[window 200e-6] * 1e6}]] us"
}
set select [cross::predicted_select 7 $widest $target]
set predicted [expr {$widest * (1 << (7 - $select))}]
puts stderr "$corner: select $select, [format %.1f [expr {$predicted * 1e6}]] us predicted at 1.8 V and 35 C"

# the unit's current at the threshold rises about 13x from 0 to 35 C and 9x from 35 to 70 C
# (make unit); the estimate only sets the time step, about 1/1600 of the crossing
set temperature [setting SIGNOFF_TEMP]
set expected [expr {$predicted * ($temperature < 35 ? 13.0 : $temperature > 35 ? 1 / 9.0 : 1.0)}]

# every code in one process at the same step, so that the step's error is common to the eight
# crossings; steps of 6 and 50 ns gave the same steps between codes within 1% at ff_hot, 70 C
# and 1.98 V. Each discharge ends at its crossing, so the window only bounds a miss.
set step [expr {max(50e-9, $expected / 1600)}]
set crossings [discharges codes $codes $select $vdd {} $stop $step]
foreach code $codes time $crossings {
    if {$time eq {}} {
        error "code $code: the node did not cross vth within [format %.1f [expr {$stop * 1e6}]] us"
    }
    puts stderr "code $code: [format %.3f [expr {$time * 1e6}]] us"
}
set t512 [lindex $crossings [lsearch $codes 512]]
puts stderr "$corner: $runs ngspice runs, cpu [format %.1f $cpu] s"

puts "rising_steps = [cross::rising_steps $crossings]"
puts "t512_us = [format %.3f [expr {$t512 * 1e6}]]"
puts "cpu_s = [format %.1f $cpu]"
