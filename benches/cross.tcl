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

# one discharge; returns the crossing time, or an empty string when the node never crosses
set cpu 0.0
set runs 0
proc discharge {name code select supply moved window} {
    global folder header netlist start cpu runs divider
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    set log [file join $folder $name.log]
    set times [file join $folder $name.cpu]
    file delete -force $data $times
    set chan [open $deck w]
    puts $chan [cross::deck "cross $name" $header $netlist $code $select $window $data $moved $start]
    close $chan

    # ngspice drops model check files in its working folder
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
    lassign [split $used +] user system
    set cpu [expr {$cpu + $user + $system}]
    incr runs

    if {![file exists $data]} {
        error "ngspice wrote no data for $deck, see $log"
    }
    set table [cross::read_table $data]
    set last [lindex [dict get $table time] end]
    if {$last < 0.999 * $window} {
        error "$deck stopped at $last s of $window s, see $log"
    }
    if {$start eq "dac"} {
        set status [catch {cross::crossing_time $table $supply} time]
    } else {
        set status [catch {cross::crossing_time $table $supply {v(charge) fall} [expr {$divider * $supply}]} time]
    }
    if {$status} {
        puts stderr "$name: $time"
        return {}
    }
    return $time
}

# window for an expected crossing time; the step limit is a fixed fraction of it
proc window {expected} {
    set conn [dict get [cross::sequence 512] conn_time]
    return [expr {$conn + max(20e-6, 2.5 * $expected)}]
}

# select search at 1.8 V and 35 C: the widest select first, on a short window, then the
# select that the 2x width steps put nearest the target, and its neighbour near a halfway point
set moved {".temp 35" ".param vdd=1.8"}
set widest [discharge select7 512 7 1.8 $moved [window 200e-6]]
if {$widest eq {}} {
    error "select 7 gave no crossing at 1.8 V and 35 C within [format %.0f [expr {[window 200e-6] * 1e6}]] us"
}
set times [dict create 7 $widest]
set select [cross::predicted_select 7 $widest $target]
if {$select != 7} {
    set guess [expr {$widest * (1 << (7 - $select))}]
    set time [discharge select$select 512 $select 1.8 $moved [window $guess]]
    if {$time eq {}} {
        error "select $select gave no crossing at 1.8 V and 35 C"
    }
    dict set times $select $time
}
set ratio [expr {log([dict get $times $select] / $target) / log(2.0)}]
set neighbour [expr {$select + ($ratio > 0 ? 1 : -1)}]
if {abs($ratio) > 0.4 && $neighbour >= 0 && $neighbour <= 7 && ![dict exists $times $neighbour]} {
    set guess [expr {[dict get $times $select] * pow(2.0, $select - $neighbour)}]
    set time [discharge select$neighbour 512 $neighbour 1.8 $moved [window $guess]]
    if {$time ne {}} {
        dict set times $neighbour $time
    }
}
set select [cross::nearest_select $times $target]
puts stderr "$corner: select $select, [format %.1f [expr {[dict get $times $select] * 1e6}]] us at 1.8 V and 35 C"

# forced codes at the point's supply and temperature; a probe at code 512 sets the window,
# which grows until the node crosses
set temperature [setting SIGNOFF_TEMP]
set expected [expr {[dict get $times $select] * ($temperature < 35 ? 25 : 1)}]
set probe {}
while {$probe eq {}} {
    set span [expr {min($stop, [window $expected])}]
    set probe [discharge probe512 512 $select $vdd {} $span]
    if {$probe eq {} && $span >= $stop} {
        error "code 512: the node did not cross vth within [format %.1f [expr {$stop * 1e6}]] us"
    }
    set expected [expr {$expected * 8}]
}
set span [window [expr {0.6 * $probe}]]
set crossings {}
foreach code $codes {
    set time [discharge code$code $code $select $vdd {} $span]
    if {$time eq {}} {
        error "code $code: the node did not cross vth within [format %.1f [expr {$span * 1e6}]] us"
    }
    lappend crossings $time
    puts stderr "code $code: [format %.3f [expr {$time * 1e6}]] us"
}
puts stderr "$corner: $runs ngspice runs, cpu [format %.1f $cpu] s"

puts "rising_steps = [cross::rising_steps $crossings]"
puts "t512_us = [format %.3f [expr {[lindex $crossings end] * 1e6}]]"
