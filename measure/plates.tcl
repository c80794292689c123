namespace eval plates {}

proc plates::farads {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpna]?)$} $text -> number unit] && [string is double -strict $number]} {
        if {$unit eq ""} {
            return $number
        }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    error "cannot read the value '$text'"
}

# wiring and MIM area on each top plate, and the coupling between them, from an extracted netlist
proc plates::read {text} {
    regsub -all {\n\+} $text { } text
    set wiring {c1 0.0 c2 0.0}
    set coupling 0.0
    set area {c1 0.0 c2 0.0}
    set units {c1 0 c2 0}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq ""} {
            continue
        }
        set name [string tolower [lindex $fields 0]]
        if {[string index $name 0] eq "c"} {
            if {[llength $fields] < 4} {
                error "short capacitor line: $line"
            }
            lassign $fields - first second value
            set value [plates::farads $value]
            foreach plate {c1 c2} {
                if {$plate in [list $first $second]} {
                    dict set wiring $plate [expr {[dict get $wiring $plate] + $value}]
                }
            }
            if {[lsort [list $first $second]] eq {c1 c2}} {
                set coupling [expr {$coupling + $value}]
            }
        } elseif {[string index $name 0] eq "x" && [lsearch -glob $fields *cap_mim_m3_1] >= 0} {
            set plate [lindex $fields 1]
            if {$plate ni {c1 c2}} {
                continue
            }
            if {![regexp -nocase {\ml=([0-9.eE+-]+)} $line -> length] || ![regexp -nocase {\mw=([0-9.eE+-]+)} $line -> width]} {
                error "no size on $line"
            }
            dict set area $plate [expr {[dict get $area $plate] + $length * $width}]
            dict incr units $plate
        }
    }
    foreach plate {c1 c2} {
        if {[dict get $units $plate] == 0} {
            error "no capacitor unit on $plate"
        }
        if {[dict get $wiring $plate] == 0.0} {
            error "no wiring capacitance on $plate"
        }
    }
    return [dict create wiring $wiring coupling $coupling area $area units $units \
        difference [expr {[dict get $wiring c1] - [dict get $wiring c2]}]]
}

if {[info script] ne $argv0} {
    return
}

proc fail {message} {
    puts stderr "plates: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh measure/plates.tcl EXTRACTED_SPICE"
}
set path [lindex $argv 0]
if {[catch {open $path r} chan]} {
    fail "cannot open $path"
}
set text [read $chan]
close $chan
if {[catch {plates::read $text} result]} {
    fail $result
}

set wiring [dict get $result wiring]
set area [dict get $result area]
set units [dict get $result units]
set difference [expr {[dict get $result difference] * 1e15}]
puts [format "c1_units = %d" [dict get $units c1]]
puts [format "c2_units = %d" [dict get $units c2]]
puts [format "c1_mim_um2 = %.2f" [dict get $area c1]]
puts [format "c2_mim_um2 = %.2f" [dict get $area c2]]
puts [format "c1_wiring_fF = %.3f" [expr {[dict get $wiring c1] * 1e15}]]
puts [format "c2_wiring_fF = %.3f" [expr {[dict get $wiring c2] * 1e15}]]
puts [format "plate_difference_fF = %.3f" $difference]
puts [format "plate_coupling_fF = %.3f" [expr {[dict get $result coupling] * 1e15}]]

if {[dict get $area c1] != [dict get $area c2]} {
    fail "the two plates hold unequal capacitor area"
}
if {abs($difference) > 1.0} {
    fail "top-plate wiring differs by more than 1 fF"
}
