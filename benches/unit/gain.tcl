set here [file dirname [info script]]
source [file join $here .. .. measure crossing.tcl]
source [file join $here .. cross deck.tcl]

set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $root sky130A libs.tech combined sky130.lib.spice]
set folder [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/gain"}]]
set corners {{tt 27 1.8} {ss 0 1.62} {ff 70 1.98}}
set selects {0 3 7}
set code 512
set stop 12e-6

# top before the discharge, extrapolated back to conn from two later samples
proc shared_level {times signal at early late} {
    set first [cross::value_at $times $signal [expr {$at + $early}]]
    set second [cross::value_at $times $signal [expr {$at + $late}]]
    return [expr {$first - ($second - $first) * $early / ($late - $early)}]
}

foreach name {mitdrop_stack mitdrop_dac mitdrop_divider mitdrop_bias mitdrop_detector} {
    if {![file exists build/xschem/$name.spice]} {
        error "build/xschem/$name.spice is missing, run make netlist"
    }
}
file mkdir $folder
set netlist [file join $folder cells.spice]
set chan [open $netlist w]
foreach name {mitdrop_stack mitdrop_dac mitdrop_divider mitdrop_bias mitdrop_detector} {
    set source [open build/xschem/$name.spice r]
    puts $chan [read $source]
    close $source
}
close $chan

puts [format "%6s %6s %8s %6s %12s %12s %8s" process temp_C vdd_V select plate_V node_V gain]
foreach corner $corners {
    lassign $corner process temperature supply
    set header [file join $folder header_$process.spice]
    set chan [open $header w]
    puts $chan ".lib $library $process\n.temp $temperature\n.param vdd=$supply"
    close $chan
    foreach select $selects {
        set name gain_${process}_$select
        set deck [file join $folder $name.sp]
        set data [file join $folder $name.txt]
        file delete -force $data
        set chan [open $deck w]
        puts $chan [cross::deck "gain $name" $header $netlist $code $select $stop $data {} dac \
            {v(node) v(vth) v(conn) v(xdac.c2)}]
        close $chan
        if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" -o "$3"} ngspice $folder $deck \
                [file join $folder $name.log]} message]} {
            error "ngspice failed on $deck: $message"
        }
        set table [cross::read_table $data]
        set times [dict get $table time]
        set conn [cross::first_crossing $times [dict get $table v(conn)] [expr {$supply / 2.0}] rise]
        set before [cross::value_at $times [dict get $table v(xdac.c2)] [expr {$conn - 10e-9}]]
        set after [shared_level $times [dict get $table v(node)] $conn 40e-9 80e-9]
        puts [format "%6s %6d %8.2f %6d %12.4f %12.4f %8.4f" $process $temperature $supply $select \
            $before $after [expr {$after / $before}]]
    }
}
