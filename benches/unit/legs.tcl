set here [file dirname [info script]]
source [file join $here .. .. measure crossing.tcl]

set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $root sky130A libs.tech combined sky130.lib.spice]
set folder [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/legs"}]]
set netlist [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/xschem/mitdrop_stack.spice"}]]
set step [expr {[llength $argv] > 2 ? [lindex $argv 2] : 10e-9}]

set corners {{tt 27} {ss 0} {ff 70}}
if {[info exists env(LEGS_CORNERS)]} {
    set corners $env(LEGS_CORNERS)
}
set supplies {1.62 1.98}
set select 4
set start 0.72
set levels {0.65 0.49 0.33}
set release 4e-6

if {![file exists $library]} {
    error "no model library at $library"
}
if {![file exists $netlist]} {
    error "$netlist is missing, run make netlist"
}
file mkdir $folder

# the node alone: stack at one select on four kit MIM units, precharged through an NMOS
proc deck {title process temperature supply stop data} {
    global library netlist select start release step
    set lines [list $title ".lib \"$library\" $process" ".temp $temperature" ".param vdd=$supply" \
        ".option gmin=1e-15 reltol=1e-5" ".include \"$netlist\"" "" "vsup vdd 0 {vdd}" \
        "xstack vdd 0 node clr [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg_en $i}]] mitdrop_stack"]
    foreach part {a b c d} {
        lappend lines "xc$part node 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1"
    }

    # the start is set while clr is released and the stack already draws current
    lappend lines "" "vstart start 0 $start" \
        "xpre node pre start 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "vclr clr_source 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)" "rclr clr_source clr 1k" \
        "vpre pre_source 0 pwl(0 0 1.1u 0 1.11u {vdd} [format %.4e $release] {vdd} [format %.4e [expr {$release + 10e-9}]] 0)" \
        "rpre pre_source pre 1k"
    for {set i 0} {$i < 8} {incr i} {
        set level [expr {$i <= $select ? "vdd" : "0"}]
        lappend lines "vleg_en$i leg_en${i}_source 0 {$level}" "rleg_en$i leg_en${i}_source leg_en$i 1k"
    }
    lappend lines "" ".control" "set num_threads=1" "save v(node)" \
        "tran [format %.3e $step] [format %.4e $stop] 0 [format %.3e $step]" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data v(node)" "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# one discharge; the window grows until the node passes the lowest level
proc passing_times {name process temperature supply} {
    global folder levels release
    set stop 50e-6
    for {set attempt 0} {$attempt < 6} {incr attempt} {
        set path [file join $folder $name.sp]
        set data [file join $folder $name.txt]
        file delete -force $data
        set chan [open $path w]
        puts $chan [deck "legs $name" $process $temperature $supply $stop $data]
        close $chan
        if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" -o "$3"} ngspice $folder $path \
                [file join $folder $name.log]} message]} {
            error "ngspice failed on $path: $message"
        }
        set table [cross::read_table $data]
        set times [dict get $table time]
        if {[lindex $times end] < 0.999 * $stop} {
            error "$path stopped at [lindex $times end] s of $stop s"
        }
        set node [dict get $table v(node)]
        if {[lindex $node end] < [lindex $levels end]} {
            return [lmap level $levels {cross::first_crossing $times $node $level fall $release}]
        }
        set stop [expr {$stop * 4}]
    }
    error "$name: the node did not pass [lindex $levels end] V"
}

puts [format "%6s %6s %8s %12s %12s %12s %12s %12s %10s" process temp_C vdd_V t065_us t049_us t033_us \
    d033_049_us d033_065_us ratio]
foreach corner $corners {
    lassign $corner process temperature
    set ratios {}
    foreach supply $supplies {
        lassign [passing_times legs_${process}_$supply $process $temperature $supply] top middle bottom
        set short [expr {$bottom - $middle}]
        set long [expr {$bottom - $top}]

        # (n1 - n2)/(n1 - n3) of three discharges from the three levels
        set ratio [expr {($long - $short) / $long}]
        lappend ratios $ratio
        puts [format "%6s %6d %8.2f %12.4f %12.4f %12.4f %12.4f %12.4f %10.6f" $process $temperature $supply \
            [expr {$top * 1e6}] [expr {$middle * 1e6}] [expr {$bottom * 1e6}] [expr {$short * 1e6}] \
            [expr {$long * 1e6}] $ratio]
    }
    lassign $ratios low high
    puts [format "%6s ratio change from 1.62 to 1.98 V: %.4f %%" $process [expr {($high / $low - 1) * 100}]]
}
