source [file join [file dirname [info script]] .. measure stepmeas.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "supply: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    set values [stepmeas::read_log [file join $env(SIGNOFF_DIR) run.log]]
    set low [stepmeas::step [stepmeas::drop_probe $values _low {tconn tcross}] _low]
    set high [stepmeas::step [stepmeas::drop_probe $values _high {tconn tcross}] _high]
} message]} {
    puts stderr "supply: $message"
    exit 1
}
set ratio_low [dict get $low counter_ratio]
set ratio_high [dict get $high counter_ratio]
puts "ratio_low = $ratio_low"
puts "ratio_high = $ratio_high"
puts "node_ratio_low = [dict get $low node_ratio]"
puts "node_ratio_high = [dict get $high node_ratio]"
puts "ratio_error_low_pct = [dict get $low ratio_error_pct]"
puts "ratio_error_high_pct = [dict get $high ratio_error_pct]"
puts "ratio_delta_pct = [expr {100.0 * abs($ratio_low / $ratio_high - 1.0)}]"

# the same change as Vr per volt, through |d ln rho / d ln Vr| of the node bench at tt
set sensitivity 0.611
if {![info exists env(SIGNOFF_VDD)]} {
    puts stderr "supply: SIGNOFF_VDD is not set"
    exit 1
}
set vdd_low [expr {0.9 * $env(SIGNOFF_VDD)}]
set vdd_high [expr {1.1 * $env(SIGNOFF_VDD)}]
puts "ratio_delta_pct_v = [expr {100.0 * abs(log($ratio_low / $ratio_high)) / $sensitivity / ($vdd_high - $vdd_low)}]"
