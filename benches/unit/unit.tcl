set here [file dirname [info script]]
source [file join $here .. .. measure crossing.tcl]
source [file join $here .. .. measure curve.tcl]

set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $root sky130A libs.tech combined sky130.lib.spice]
set folder [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/unit"}]]

# chosen unit first, then the geometries it was compared with
set geometries {
    {0.15 0.5} {0.15 0.42} {0.15 1} {0.15 1.5} {0.15 2} {0.15 3} {0.15 6} {0.15 8}
    {0.18 0.5} {0.18 1} {0.25 1} {0.5 1} {1 1} {2 1} {2 8}
}
set corners {tt ss ff}
set temperatures {0 27 35 70}
set fingers 3
set divider [expr {[llength $argv] > 1 ? [lindex $argv 1] : 0.1}]
set gain 0.97
set capacitance 2e-12
set lowest_start 0.30
set target [expr {[llength $argv] > 2 ? [lindex $argv 2] : 125e-6}]
set boltzmann 8.617333e-5

if {![file exists $library]} {
    error "no model library at $library"
}
file mkdir $folder

# sweep decks, one ngspice at a time
set chan [open [file join $here unit.sp] r]
set template [read $chan]
close $chan
set lines {}
set currents {}
set index 0
foreach geometry $geometries {
    lassign $geometry length width
    incr index
    lappend lines "vm$index half n$index 0" "xdevice$index n$index 0 device width=$width length=$length"
    lappend currents "i(vm$index)"
}
foreach corner $corners {
    set output [file join $folder sweep_$corner]
    set deck [string map [list LIBRARY $library CORNER $corner GEOMETRIES [join $lines "\n"] \
        OUTPUT $output CURRENTS [join $currents " "]] $template]
    set path [file join $folder unit_$corner.sp]
    set chan [open $path w]
    puts $chan $deck
    close $chan
    foreach temperature $temperatures {
        file delete -force ${output}_$temperature.txt
    }
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" -o "$3"} ngspice $folder $path \
            [file join $folder unit_$corner.log]} message]} {
        error "ngspice failed on $path: $message"
    }
    foreach temperature $temperatures {
        set sweep($corner,$temperature) [unit::pair [unit::read_sweep ${output}_$temperature.txt [llength $geometries]]]
    }
}

proc curve {corner temperature geometry} {
    global sweep
    lassign $sweep($corner,$temperature) voltages currents
    return [list $voltages [lindex $currents $geometry]]
}

# t512 of one unit on C
proc t512 {corner temperature supply geometry} {
    global divider gain capacitance
    lassign [curve $corner $temperature $geometry] voltages currents
    return [unit::fall_time $voltages $currents $capacitance \
        [expr {$gain * 512 / 1024.0 * $supply}] [expr {$divider * $supply}]]
}

proc span {corner geometry} {
    return [expr {[t512 $corner 0 1.62 $geometry] / [t512 $corner 70 1.98 $geometry]}]
}

puts "Geometries (K = $divider, span = t512 at 0 C and 1.62 V over t512 at 70 C and 1.98 V)"
puts [format "%6s %6s %12s %10s %8s %8s %8s" L_um W_um I_vth_pA Vs_vth_mV span_tt span_ss span_ff]
set index 0
foreach geometry $geometries {
    lassign $geometry length width
    lassign [curve tt 35 $index] voltages currents
    set vth [expr {$divider * 1.8}]
    set current [unit::current $voltages $currents $vth]
    set slope [unit::slope_voltage $voltages $currents $vth]
    set row [format "%6.2f %6.2f %12.3f %10.1f %8.1f %8.1f %8.1f" $length $width [expr {$current * 1e12}] \
        [expr {$slope * 1e3}] [span tt $index] [span ss $index] [span ff $index]]

    # a current that only grows linearly with V is the simulator's gmin, not the device
    if {$slope > 0.11} {
        append row "  gmin floor"
    }
    puts $row
    incr index
}

puts ""
puts "Unit of $fingers parallel W = [lindex $geometries 0 1] um, L = [lindex $geometries 0 0] um devices (I_vth at Vth = K*1.8 V, t512 of one unit on 2 pF)"
puts [format "%6s %6s %10s %10s %8s %8s %12s" corner temp_C I_vth_pA Vs_vth_mV Vs_top_mV n t512_ms]
foreach corner $corners {
    foreach temperature $temperatures {
        lassign [curve $corner $temperature 0] voltages currents
        set vth [expr {$divider * 1.8}]
        set slope [unit::slope_voltage $voltages $currents $vth]
        set factor [expr {$slope / (2 * $boltzmann * ($temperature + 273.15))}]
        puts [format "%6s %6d %10.2f %10.1f %8.1f %8.2f %12.3f" $corner $temperature \
            [expr {$fingers * [unit::current $voltages $currents $vth] * 1e12}] [expr {$slope * 1e3}] \
            [expr {[unit::slope_voltage $voltages $currents 0.65] * 1e3}] $factor \
            [expr {[t512 $corner $temperature 1.8 0] / $fingers * 1e3}]]
    }
}

puts ""
puts "Threshold margin at 0 C and 1.98 V: ln(I(lowest start) / I(Vth)) must be at least 1"
puts [format "%8s %8s %8s %8s" K tt ss ff]
foreach ratio {0.1 0.1053 0.1111 0.1176 0.125} {
    set row [format "%8.4f" $ratio]
    foreach corner $corners {
        lassign [curve $corner 0 0] voltages currents
        set margin [expr {log([unit::current $voltages $currents $lowest_start] \
            / [unit::current $voltages $currents [expr {$ratio * 1.98}]])}]
        append row [format " %8.2f" $margin]
    }
    puts $row
}

puts ""
puts "Select rule: at 1.8 V and 35 C the select whose t512 lies nearest [expr {$target * 1e6}] us (log scale)"
puts [format "%6s %8s %12s %6s %12s %12s %12s %12s %8s" corner width t512_35C_us select 0C_1.62V 0C_1.98V 70C_1.62V 70C_1.98V span]
foreach corner $corners {
    set single [expr {[t512 $corner 35 1.8 0] / $fingers}]
    set times [dict create]
    for {set select 0} {$select < 8} {incr select} {
        dict set times $select [expr {$single / (1 << $select)}]
    }
    set select [cross::nearest_select $times $target]
    set width [expr {1 << $select}]
    set row [format "%6s %8.1f %12.1f %6d" $corner [expr {$single / $target}] [expr {$single / $width * 1e6}] $select]
    foreach case {{0 1.62} {0 1.98} {70 1.62} {70 1.98}} {
        lassign $case temperature supply
        append row [format " %12.1f" [expr {[t512 $corner $temperature $supply 0] / $fingers / $width * 1e6}]]
    }
    append row [format " %8.1f" [span $corner 0]]
    puts $row
}
puts "width is the number of units that would put t512 on the target; t512 in us; the window 25 us to 4 ms is 160x"

puts ""
puts [format "Code-512 span of the chosen unit at K = %s, 0 C and 1.62 V over 70 C and 1.98 V: %s" $divider \
    [join [lmap corner $corners {format "%s %.1fx" $corner [span $corner 0]}] ", "]]
