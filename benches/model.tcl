set here [file dirname [info script]]
source [file join $here .. measure crossing.tcl]
source [file join $here .. measure model.tcl]
source [file join $here cross deck.tcl]
source [file join $here model deck.tcl]

set supplies {1.62 1.8 1.98}
set select_target 125e-6
set clock 62.5e-9
set legs_delay 16

# trim target of the search: rho* = 940/4096 keeps r at or below 493 at 70 C and 1.62 V at every
# corner, below the top start of the recorded trajectory
set target 940

proc setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default ne {}} {
        return $default
    }
    error "$name is not set"
}

set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set vdd [setting SIGNOFF_VDD]
set temperature [setting SIGNOFF_TEMP]
set harness [setting MODEL_HARNESS [file normalize [file join $here .. build model harness Vmitdrop_model_tb]]]
set step_fraction [setting MODEL_STEP_FRACTION 1000]
set reltol [setting MODEL_RELTOL 1e-4]
if {![file executable $harness]} {
    error "no model harness at $harness (make model-harness)"
}

set chan [open $netlist r]
set cells [read $chan]
close $chan
foreach name {mitdrop_stack mitdrop_dac mitdrop_divider mitdrop_bias mitdrop_detector mitdrop_phase} {
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $cells]} {
        error "$netlist has no subcircuit $name"
    }
}

# MODEL_REUSE=1 reads the tables of an earlier run in the same folder, for work on the model alone
set cpu 0.0
set reuse [setting MODEL_REUSE 0]

# one ngspice process for a deck that writes one or more tables; returns the tables
proc simulate {name text datas} {
    global folder cpu reuse
    if {$reuse && [tcl::mathop::* {*}[lmap data $datas {file exists $data}]]} {
        return [lmap data $datas {cross::read_table $data}]
    }
    set status [catch {cross::session $folder $name $text $datas} result]

    # a run that aborts can still write part of its tables
    set log [file join $folder $name.log]
    if {[file exists $log]} {
        set chan [open $log r]
        set logged [read $chan]
        close $chan
        if {[regexp -nocase -line {^.*(aborted|timestep too small|error).*$} $logged line]} {
            error "$log: $line"
        }
    }
    if {$status} {
        error $result
    }
    lassign $result tables used
    set cpu [expr {$cpu + $used}]
    return $tables
}

set node_vectors {v(node) v(vth) v(det) v(xdac.c2)}
set node_saved {v(node) v(vth) v(det) v(xdac.c2) v(conn) v(armed) v(below)}

# select at 1.8 V and 35 C from one discharge at the widest select, as production test sets it
# from one raw count
set sequence [modeldeck::short_sequence 512]
set data [file join $folder select7.txt]
set table [lindex [simulate select7 [modeldeck::session \
    [modeldeck::node_circuit "model select7" $header $netlist 35] $node_saved \
    [list [modeldeck::node_run 1.8 $sequence 7 800e-6 125e-9 below $node_vectors $data]]] [list $data]] 0]
set conn_time [dict get $sequence conn_time]
set widest [expr {[model::falls [dict get $table time] [dict get $table v(node)] \
    [expr {0.1 * 1.8}] $conn_time] - $conn_time}]
set select [cross::predicted_select 7 $widest $select_target]
set expected [expr {$widest * (1 << (7 - $select)) * exp(($temperature < 35 ? 0.0733 : 0.0628) * (35.0 - $temperature))}]
puts stderr "temperature $temperature C, select $select, [format %.1f [expr {$expected * 1e6}]] us expected at code 512"

# starts: the DAC alone in both roles at every supply, its plate read after every share
set codes {0 1023 511 512}
set data [file join $folder dac.txt]
lassign [modeldeck::dac $header $netlist $supplies $codes $data] text vectors
set table [lindex [simulate dac $text [list $data]] 0]
set times [dict get $table time]
set departure 0.0
set index 0
foreach supply $supplies {
    foreach role {0 1} vector [lrange $vectors [expr {2 * $index}] [expr {2 * $index + 1}]] {
        set plate [dict get $table $vector]
        set readings {}
        set number 0
        foreach code $codes {
            lappend readings $code [lmap slot {-1 0 1 2 3 4 5 6 7 8 9} {model::at $times $plate [modeldeck::reading $number $slot]}]
            incr number
        }
        set fit [model::dac_fit $readings]
        set plates($index,$role) [model::dac_table $fit]
        set lsb [expr {([lindex $plates($index,$role) 1023] - [lindex $plates($index,$role) 0]) / 1023.0}]
        foreach {code plate} $readings {
            set error [expr {abs([lindex $plate end] - [lindex $plates($index,$role) $code]) / $lsb}]
            set departure [expr {max($departure, $error)}]
        }
        set dnl($index,$role) [expr {([lindex $plates($index,$role) 512] - [lindex $plates($index,$role) 511]) / $lsb - 1.0}]
    }
    incr index
}

# phase line: insertion delay and mean tap delay at each supply from its first and last tap
set last_tap 383
set runs {}
set datas {}
foreach supply $supplies index {0 1 2} {
    foreach tap [list 0 $last_tap] stop {100e-9 600e-9} {
        set data [file join $folder phase${index}_$tap.txt]
        lappend runs [modeldeck::phase_run $supply $tap $stop $data]
        lappend datas $data
    }
}
set tables [simulate phase [modeldeck::session [modeldeck::phase_circuit $header $netlist \
    [file normalize [file join $here .. spice mitdrop_core.spice]]] {v(in) v(out)} $runs] $datas]
foreach supply $supplies index {0 1 2} {
    set delays {}
    foreach table [lrange $tables [expr {2 * $index}] [expr {2 * $index + 1}]] {
        set edge [model::rises [dict get $table time] [dict get $table v(in)] [expr {$supply / 2}] 0]
        lappend delays [expr {[model::rises [dict get $table time] [dict get $table v(out)] \
            [expr {$supply / 2}] $edge] - $edge}]
    }
    set insertion($index) [expr {1e9 * [lindex $delays 0]}]
    set tap_delay($index) [expr {1e9 * ([lindex $delays 1] - [lindex $delays 0]) / $last_tap}]
    puts stderr "$supply V: phase line [format %.3f $insertion($index)] ns and [format %.4f $tap_delay($index)] ns a tap"
}

# the node's full discharge from five codes with every real load at each supply, and code 512
# after a whole conversion at the corner's supply, all on one circuit in one process. The top
# discharge gives the trajectory. Each discharge is then placed on it by its crossing time, and
# the start that this puts it at lies below its own start by the step at the legs' start.
set recorded_codes {512 384 256 192 160}
set lowest 5
set sequence [modeldeck::short_sequence 512 $lowest]
set legs [lindex [dict get $sequence run] end 0]
set conn_time [dict get $sequence conn_time]
set runs {}
set datas {}
foreach supply $supplies index {0 1 2} {
    foreach code $recorded_codes {
        set data [file join $folder discharge${index}_$code.txt]
        lappend runs [modeldeck::node_run $supply [modeldeck::short_sequence $code $lowest] $select \
            [expr {$legs + 4.0 * $expected}] [expr {$expected / $step_fraction}] below $node_vectors $data]
        lappend datas $data
    }
}
set data [file join $folder code512.txt]
set span [expr {177 * $clock + $legs_delay * $clock + 4.0 * $expected}]
lappend runs [modeldeck::node_run $vdd [cross::sequence 512] $select $span [expr {$expected / $step_fraction}] \
    threshold {v(node) v(vth) v(conn)} $data]
lappend datas $data
set tables [simulate node [modeldeck::session [modeldeck::node_circuit "model node" $header $netlist {} $reltol] \
    $node_saved $runs] $datas]
set table512 [lindex $tables end]

set count [llength $recorded_codes]
foreach supply $supplies index {0 1 2} {
    set discharges [lrange $tables [expr {$count * $index}] [expr {$count * $index + $count - 1}]]
    set table [lindex $discharges 0]
    set times [dict get $table time]
    set node [dict get $table v(node)]
    set det [dict get $table v(det)]
    set crossing [model::falls $times $node [model::at $times [dict get $table v(vth)] $legs] $legs]
    set threshold [expr {[model::at $times [dict get $table v(vth)] $crossing] / $supply}]

    # start against the plate, from the levels just before the legs' start; the conn switch makes
    # it bend by about 0.3 mV over the codes, so a parabola
    set befores {}
    set tops {}
    set ends {}
    foreach discharge $discharges {
        set when [dict get $discharge time]
        lappend befores [model::at $when [dict get $discharge v(node)] [expr {$legs - 1e-9}]]
        lappend tops [model::at $when [dict get $discharge v(xdac.c2)] [expr {$conn_time - 10e-9}]]
        lappend ends [expr {[model::falls $when [dict get $discharge v(node)] [expr {$threshold * $supply}] $legs] - $legs}]
    }
    lassign [model::parabola $tops $befores] curvature gain offset

    # settling of the mid nodes, from the second discharge against the first
    set second [lindex $discharges 1]
    set settle($index) [expr {min(0.1 * [lindex $ends 0], [model::settle_time [dict get $second time] \
        [dict get $second v(node)] $legs $times $node [expr {2e-4 * [lindex $ends 0]}]])}]
    set high($index) [expr {[lindex $befores 0] / $supply}]
    set low($index) [expr {[lindex $node end] / $supply}]
    set record($index) [list $times $node]
    set ending($index) [list $befores $ends]
    dict set parameters $index [dict create vdd $supply threshold $threshold \
        det_delay_ns [expr {1e9 * ([model::falls $times $det [expr {$supply / 2}] $legs] - $crossing)}] \
        det_rise_ns [expr {1e9 * ([model::rises $times $det [expr {$supply / 2}] $conn_time] - $conn_time)}] \
        insertion_ns $insertion($index) tap_ns $tap_delay($index) units [expr {1 << $select}]]
    foreach role {0 1} {
        set starts($index,$role) [lmap plate $plates($index,$role) {
            expr {(($curvature * $plate + $gain) * $plate + $offset) / $supply}
        }]
    }
    puts stderr "$supply V: start [format %.5f $gain] of the plate [format %+.2f [expr {1e3 * $offset}]] mV\
        [format %+.5f $curvature]/V of its square,\
        threshold [format %.5f $threshold], crossing [format %.2f [expr {1e6 * ($crossing - $conn_time)}]] us\
        from code 512, mid nodes settled after [format %.2f [expr {1e6 * $settle($index)}]] us"
}

# one grid of fractions of vdd from the highest start down into every record, and the step at
# the legs' start that gives each recorded discharge its crossing time on the settled trajectory
set grid_high [expr {max($high(0), $high(1), $high(2))}]
set grid_low [expr {max($low(0), $low(1), $low(2)) + 0.0005}]
set trajectories {}
foreach supply $supplies index {0 1 2} {
    lassign $record($index) times node
    set trajectory [lmap value [model::settled_trajectory $times $node $legs $supply \
        $grid_low $grid_high $model::grid $settle($index)] {expr {1e9 * $value}}]
    lappend trajectories $trajectory
    lassign $ending($index) befores ends
    set at_threshold [model::grid_at $grid_low $grid_high $trajectory [dict get $parameters $index threshold]]
    set drops {}
    foreach before $befores end $ends {
        set virtual [model::invert $grid_low $grid_high $trajectory [expr {$at_threshold - 1e9 * $end}]]
        lappend drops [expr {$before - $virtual * $supply}]
    }

    # a discharge that trips at the legs' start fixes no step, so its step continues the line
    # through the two starts above it
    for {set k 2} {$k < $count} {incr k} {
        if {[lindex $ends $k] < 0.01 * [lindex $ends 0]} {
            lassign [model::line [lrange $befores [expr {$k - 2}] [expr {$k - 1}]] \
                [lrange $drops [expr {$k - 2}] [expr {$k - 1}]]] slope intercept
            lset drops $k [expr {$slope * [lindex $befores $k] + $intercept}]
            puts stderr "$supply V: code [lindex $recorded_codes $k] trips at the legs' start"
        }
    }
    dict set parameters $index recorded [lmap before $befores {expr {$before / $supply}}]
    dict set parameters $index drops $drops
    puts stderr "$supply V: step [join [lmap drop $drops {format %.2f [expr {1e3 * $drop}]}] {, }] mV\
        at codes [join $recorded_codes {, }]"
}
set path [file join $folder model.txt]
model::write $path [lmap index {0 1 2} {dict get $parameters $index}] $grid_low $grid_high $trajectories \
    [lmap index {0 1 2} {list $starts($index,0) $starts($index,1)}]

# code 512 on transistors at the corner's supply, against the model
set t512 [cross::crossing_time $table512 $vdd]
puts stderr "code 512 at $vdd V: [format %.3f [expr {1e6 * $t512}]] us"

# the model with the logic: full searches, a ramp and the budget terms
set output [exec $harness +params=$path +select=$select +target=$target +vdd=$vdd +temperature=$temperature]
set chan [open [file join $folder harness.txt] w]
puts $chan $output
close $chan
set searches {}
foreach line [split $output "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    switch -- [lindex $fields 0] {
        search {
            lassign $fields - supply r error time
            if {$error} {
                error "the search at $supply V ended with error"
            }
            lappend searches $supply $r $time
        }
        term {
            lassign $fields - name supply r
            dict lappend terms $name $supply $r
        }
        ramp {
            lassign $fields - r supply time
            set ramp [list $r $supply $time]
        }
        t512_ns {
            set model512 [expr {1e-9 * [lindex $fields 1]}]
        }
        {} {}
        default {
            if {![string match "- *" $line] && ![string match "*Verilog \$finish*" $line]} {
                error "model harness: unparsed line: $line"
            }
        }
    }
}
if {[llength $searches] != 57 || ![info exists ramp] || ![info exists model512]} {
    error "model harness: incomplete output"
}

proc regulation {pairs} {
    set supplies {}
    set values {}
    foreach {supply r} $pairs {
        lappend supplies $supply
        lappend values [expr {$r * $supply / 1024.0}]
    }
    return [model::box $supplies $values]
}

set pairs {}
set rs {}
set times {}
foreach {supply r time} $searches {
    lappend pairs $supply $r
    lappend rs $r
    lappend times $time
}
puts "select = $select"
puts "line_reg_pct_v = [format %.4f [regulation $pairs]]"
puts "r_min = [tcl::mathfunc::min {*}$rs]"
puts "r_max = [tcl::mathfunc::max {*}$rs]"
puts "search_ms = [format %.1f [tcl::mathfunc::max {*}$times]]"
dict for {name pairs} $terms {
    puts "line_reg_${name}_pct_v = [format %.4f [regulation $pairs]]"
}
lassign $ramp r supply time
puts "ramp_r = $r"
puts "ramp_vr_mv = [format %.3f [expr {1e3 * $r * $supply / 1024.0}]]"
puts "t512_us = [format %.3f [expr {1e6 * $t512}]]"
puts "t512_model_us = [format %.3f [expr {1e6 * $model512}]]"
puts "t512_error_pct = [format %.3f [expr {100.0 * abs($model512 / $t512 - 1.0)}]]"
puts "dac_departure_lsb = [format %.4f $departure]"
foreach index {0 1 2} {
    foreach role {0 1} {
        puts "dac_dnl512_s${role}_v$index = [format %.4f $dnl($index,$role)]"
    }
}
puts "cpu_s = [format %.1f $cpu]"
