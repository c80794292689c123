set here [file dirname [info script]]
source [file join $here .. .. measure crossing.tcl]
source [file join $here .. cross deck.tcl]

set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $root sky130A libs.tech combined sky130.lib.spice]
set folder [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/legs"}]]
set netlist [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/xschem/mitdrop_stack.spice"}]]

# process, temperature, select from the unit's select rule, corner of the kit's passives
set corners {{tt 27 4 tt} {ss 0 6 tt} {ff 70 2 tt}}
if {[info exists env(LEGS_CORNERS)]} {
    set corners $env(LEGS_CORNERS)
}
set supplies {1.62 1.98}
set release 4e-6

if {![file exists $library]} {
    error "no model library at $library"
}
if {![file exists $netlist]} {
    error "$netlist is missing, run make netlist"
}
file mkdir $folder

# starts of r, 3r/4 and r/2 at 27 C, scaled with absolute temperature as Vr is
proc levels {temperature} {
    set scale [expr {($temperature + 273.15) / 300.15}]
    return [lmap level {0.65 0.49 0.33} {expr {round($level * $scale * 200) / 200.0}}]
}

# the kit's corner section, with the passives of another corner where asked (low or high)
proc models {process passives} {
    global library
    if {$passives eq "tt"} {
        return [list ".lib \"$library\" $process"]
    }
    set base [file dirname $library]
    set lines {".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach name [list continuous/parameters_fet_$process.spice continuous/parameters_res_$passives.spice \
            continuous/parameters_cap_$passives.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${passives}__cap_$passives.spice rescap/res_${passives}__cap_${passives}__lin.spice] {
        set path [file join $base $name]
        if {![file exists $path]} {
            error "no model file $path"
        }
        lappend lines ".include \"$path\""
    }
    return $lines
}

# the node alone: stack at one select on four kit MIM units, precharged through an NMOS
proc deck {title process temperature passives select supply top stop step data} {
    global library netlist release
    set start [expr {$top + 0.07}]
    set lines [concat [list $title] [models $process $passives] [list ".temp $temperature"]]
    lappend lines ".param vdd=$supply" \
        ".option gmin=1e-15 reltol=1e-5" ".include \"$netlist\"" "" "vsup vdd 0 {vdd}" \
        "xstack vdd 0 node clr [join [lmap i {0 1 2 3 4 5 6 7} {string cat leg_en $i}]] pbias mitdrop_stack" \
        {*}[cross::kit_bias]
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
    lappend lines "" ".control" "set num_threads=1" "save v(node) v(xstack.leg0)" \
        "tran [format %.3e $step] [format %.4e $stop] 0 [format %.3e $step]" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data v(node) v(xstack.leg0)" "quit" ".endc" ".end"
    return [join $lines "\n"]
}

# one discharge; the window grows until the node passes the lowest level.
# returns the three passing times and the switch drop of leg 0 at the top level
proc passing_times {name process temperature passives select supply} {
    global folder release
    set levels [levels $temperature]
    set stop 50e-6
    for {set attempt 0} {$attempt < 7} {incr attempt} {
        set step [expr {max(10e-9, $stop / 100000.0)}]
        set path [file join $folder $name.sp]
        set data [file join $folder $name.txt]
        file delete -force $data
        set chan [open $path w]
        puts $chan [deck "legs $name" $process $temperature $passives $select $supply [lindex $levels 0] \
            $stop $step $data]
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
            set passing [lmap level $levels {cross::first_crossing $times $node $level fall $release}]
            set drop [expr {[lindex $levels 0] - [cross::value_at $times [dict get $table v(xstack.leg0)] \
                [lindex $passing 0]]}]
            return [concat $passing $drop]
        }
        set stop [expr {$stop * 4}]
    }
    error "$name: the node did not pass [lindex $levels end] V"
}

puts "ratio of (t1 - t2)/(t1 - t3) of the passing times through the three levels; drop across leg 0's switch at the top level"
puts [format "%6s %6s %6s %8s %18s %12s %12s %12s %10s %10s" process temp_C select vdd_V levels_V t1_us t2_us t3_us \
    drop_mV ratio]
foreach corner $corners {
    lassign $corner process temperature select passives
    set ratios {}
    foreach supply $supplies {
        lassign [passing_times legs_${process}_${temperature}_${passives}_$supply $process $temperature $passives \
            $select $supply] top middle bottom drop
        set ratio [expr {($middle - $top) / ($bottom - $top)}]
        lappend ratios $ratio
        puts [format "%6s %6d %6d %8.2f %18s %12.4f %12.4f %12.4f %10.4f %10.6f" $process $temperature $select $supply \
            [join [levels $temperature] /] [expr {$top * 1e6}] [expr {$middle * 1e6}] [expr {$bottom * 1e6}] \
            [expr {$drop * 1e3}] $ratio]
    }
    lassign $ratios low high
    puts [format "%6s %6d ratio change from 1.62 to 1.98 V: %.4f %%" $process $temperature [expr {($high / $low - 1) * 100}]]
}
