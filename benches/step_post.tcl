source [file join [file dirname [info script]] .. measure stepmeas.tcl]

# figures of one circuit of the run, under the given suffix
proc report {values suffix} {
    set values [stepmeas::drop_probe $values $suffix {tconn tcross tap_delay gain charge}]
    set result [stepmeas::step $values $suffix]
    foreach name {tap_delay gain charge charge_end time_end} {
        if {![dict exists $values $name$suffix]} {
            error "no $name$suffix lines in the run log"
        }
    }
    set conn [dict get $values tconn$suffix]
    dict set result ianalog_ua [expr {1e6 * [stepmeas::average_current [dict get $values charge$suffix] \
        $conn [lindex [dict get $values charge_end$suffix] 0] [lindex [dict get $values time_end$suffix] 0]]}]
    dict set result gain_g [stepmeas::mean [dict get $values gain$suffix]]
    dict set result tap_span_clocks [stepmeas::tap_span [dict get $values tap_delay$suffix] 62.5e-9]
    return $result
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "step: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    set result [report [stepmeas::read_log [file join $env(SIGNOFF_DIR) run.log]] ""]
} message]} {
    puts stderr "step: $message"
    exit 1
}
dict for {name value} $result {
    puts "$name = $value"
}
