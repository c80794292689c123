set here [file dirname [info script]]
source [file join $here .. measure crossing.tcl]
source [file join $here cross deck.tcl]

# select target at 1.8 V and 35 C, from the unit characterisation: with the widest
# cold span (ss, 19.6x from 35 C and 1.8 V to 0 C and 1.62 V) and a landing up to
# sqrt(2) above it, 0 C and 1.62 V stays below 3.5 ms
set target 125e-6
set stop 8e-3
set codes {288 320 352 384 416 448 480 512}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# --alone: the stack is the only listed cell, on a kit MIM plate in place of the DAC
set start dac
foreach argument $argv {
    switch -- $argument {
        --alone {set start plate}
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
set listed {mitdrop_stack mitdrop_dac mitdrop_divider mitdrop_bias mitdrop_detector}
set includes {}
if {$start eq "plate"} {
    set listed {mitdrop_stack}
    foreach name {mitdrop_divider mitdrop_bias mitdrop_detector} {
        set path [file normalize build/xschem/$name.spice]
        if {![file exists $path]} {
            error "$path is missing, run make netlist"
        }
        lappend includes $path
    }
}
foreach name $listed {
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $cells]} {
        error "$netlist has no subcircuit $name"
    }
}

# one discharge; returns the crossing time, or an empty string when the node never crosses
set cpu 0.0
proc discharge {name code select supply moved {window {}}} {
    global folder header netlist stop start includes cpu
    set limit [expr {$window eq {} ? $stop : $window}]
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    set log [file join $folder $name.log]
    set times [file join $folder $name.cpu]
    file delete -force $data $times
    set chan [open $deck w]
    puts $chan [cross::deck "cross $name" $header $netlist $code $select $limit $data $moved $start $includes]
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
    set cpu [expr {$cpu + $used}]

    if {![file exists $data]} {
        error "ngspice wrote no data for $deck, see $log"
    }
    set table [cross::read_table $data]
    set last [lindex [dict get $table time] end]
    if {$last < 0.999 * $limit} {
        error "$deck stopped at $last s of $limit s, see $log"
    }
    if {[catch {cross::crossing_time $table $supply} time]} {
        puts stderr "$name: $time"
        return {}
    }
    return $time
}

# select search at 1.8 V and 35 C
set moved {".temp 35" ".param vdd=1.8"}
set times [dict create]
set silent {}
set select 3
for {set attempt 0} {$attempt < 5} {incr attempt} {
    set time [discharge select$select 512 $select 1.8 $moved]
    if {$time eq {}} {
        lappend silent $select
        set next [expr {min(7, $select + 2)}]
    } else {
        dict set times $select $time
        set next [cross::predicted_select $select $time $target]
    }
    puts stderr "select $select: [expr {$time eq {} ? "no crossing" : $time}]"
    if {$next == $select || [dict exists $times $next] || $next in $silent} {
        break
    }
    set select $next
}
if {[dict size $times] == 0} {
    error "no select gave a crossing at 1.8 V and 35 C"
}
set select [cross::nearest_select $times $target]

# near the halfway point between two widths the neighbour is simulated too
set ratio [expr {log([dict get $times $select] / $target) / log(2.0)}]
set neighbour [expr {$select + ($ratio > 0 ? 1 : -1)}]
if {abs($ratio) > 0.4 && $neighbour >= 0 && $neighbour <= 7 && ![dict exists $times $neighbour]
        && $neighbour ni $silent} {
    set time [discharge select$neighbour 512 $neighbour 1.8 $moved]
    if {$time ne {}} {
        dict set times $neighbour $time
    }
    set select [cross::nearest_select $times $target]
}
puts stderr "$corner: select $select, [format %.1f [expr {[dict get $times $select] * 1e6}]] us at 1.8 V and 35 C"

# forced codes at the corner's supply and temperature; a first run at code 512 sets
# the window, because the step limit is a fixed fraction of it
set probe [discharge probe512 512 $select $vdd {}]
if {$probe eq {}} {
    error "code 512: the node did not cross vth within [expr {$stop * 1e3}] ms"
}
set window [expr {[dict get [cross::sequence 512] conn_time] + max(20e-6, 1.5 * $probe)}]
set crossings {}
foreach code $codes {
    set time [discharge code$code $code $select $vdd {} $window]
    if {$time eq {}} {
        error "code $code: the node did not cross vth within [format %.1f [expr {$window * 1e6}]] us"
    }
    lappend crossings $time
    puts stderr "code $code: [format %.3f [expr {$time * 1e6}]] us"
}
puts stderr "$corner: ngspice cpu [format %.1f $cpu] s"

puts "rising_steps = [cross::rising_steps $crossings]"
puts "t512_us = [format %.3f [expr {[lindex $crossings end] * 1e6}]]"
