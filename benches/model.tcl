set here [file dirname [info script]]
source [file join $here .. measure crossing.tcl]
source [file join $here .. measure model.tcl]
source [file join $here cross deck.tcl]
source [file join $here model deck.tcl]

set supplies {1.62 1.8 1.98}
set select_target 125e-6
set clock 62.5e-9
set legs_delay 16

# trim target of the search: rho* = 760/4096 puts r near 396 at 1.8 V and 27 C at tt
set target 760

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
proc run {name text data} {
    global folder cpu reuse
    if {$reuse && [file exists $data]} {
        return [cross::read_table $data]
    }
    lassign [cross::simulate $folder $name $text $data] table used
    set cpu [expr {$cpu + $used}]
    return $table
}

# select at 1.8 V and 35 C from one discharge at the widest select, as production test sets it
# from one raw count
set data [file join $folder select7.txt]
lassign [modeldeck::chains "model select7" $header $netlist 1.8 512 7 35] lines vectors sequence
set table [run select7 [modeldeck::finish $lines $vectors 800e-6 125e-9 $data] $data]
set conn_time [dict get $sequence conn_time]
set widest [expr {[model::falls [dict get $table time] [dict get $table v(node0)] \
    [expr {0.1 * 1.8}] $conn_time] - $conn_time}]
set select [cross::predicted_select 7 $widest $select_target]
set expected [expr {$widest * (1 << (7 - $select)) * exp(($temperature < 35 ? 0.0733 : 0.0628) * (35.0 - $temperature))}]
puts stderr "temperature $temperature C, select $select, [format %.1f [expr {$expected * 1e6}]] us expected at code 512"

# starts: the DAC alone in both roles at every supply, its plate read after every share
set codes {0 1023 511 512}
set data [file join $folder dac.txt]
lassign [modeldeck::dac $header $netlist $supplies $codes $data] text vectors
set table [run dac $text $data]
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
set index 0
foreach supply $supplies {
    set delays {}
    foreach tap [list 0 $last_tap] stop {100e-9 600e-9} {
        set data [file join $folder phase${index}_$tap.txt]
        set table [run phase${index}_$tap [modeldeck::phase $header $netlist \
            [file normalize [file join $here .. spice mitdrop_core.spice]] $supply $tap $stop $data] $data]
        set edge [model::rises [dict get $table time] [dict get $table v(in)] [expr {$supply / 2}] 0]
        lappend delays [expr {[model::rises [dict get $table time] [dict get $table v(out)] \
            [expr {$supply / 2}] $edge] - $edge}]
    }
    set insertion($index) [expr {1e9 * [lindex $delays 0]}]
    set tap_delay($index) [expr {1e9 * ([lindex $delays 1] - [lindex $delays 0]) / $last_tap}]
    puts stderr "$supply V: phase line [format %.3f $insertion($index)] ns and [format %.4f $tap_delay($index)] ns a tap"
    incr index
}

# the node's discharge from code 512 with every real load at each supply, and the same chain from
# codes 384 and 256 until the legs' mid nodes have settled; where each of these then meets the
# first discharge gives the start that a discharge free of that settling would have had. One
# chain a deck, because the operating point of three chains in one deck took ten times that of one.
set legs [lindex [dict get $sequence run] end 0]
set settled [expr {$expected / 100.0}]
proc chain {name supply code stop step} {
    global folder header netlist select
    set data [file join $folder $name.txt]
    lassign [modeldeck::chains "model $name" $header $netlist $supply $code $select] lines vectors
    return [run $name [modeldeck::finish $lines $vectors $stop $step $data] $data]
}

set index 0
foreach supply $supplies {
    set table [chain trajectory$index $supply 512 [expr {$legs + 4.0 * $expected}] [expr {$expected / $step_fraction}]]
    set times [dict get $table time]
    set node [dict get $table v(node0)]
    set vth [dict get $table v(vth0)]
    set det [dict get $table v(det0)]
    set crossing [model::falls $times $node [model::at $times $vth $legs] $legs]
    set threshold [expr {[model::at $times $vth $crossing] / $supply}]

    # starts and tops of the three codes, and the step at the legs' start as a line in the start
    set befores [list [model::at $times $node [expr {$legs - 1e-9}]]]
    set tops [list [model::at $times [dict get $table v(xdac0.c2)] [expr {$conn_time - 10e-9}]]]
    set drops {}
    foreach code {384 256} {
        set short [chain settle${index}_$code $supply $code [expr {$legs + 1.02 * $settled}] [expr {$settled / 40.0}]]
        set wave [dict get $short v(node0)]
        set before [model::at [dict get $short time] $wave [expr {$legs - 1e-9}]]
        set level [model::at [dict get $short time] $wave [expr {$legs + $settled}]]
        set virtual [model::at $times $node [expr {[model::last_fall $times $node $level] - $settled}]]
        lappend befores $before
        lappend tops [model::at [dict get $short time] [dict get $short v(xdac0.c2)] [expr {$conn_time - 10e-9}]]
        lappend drops [expr {$before - $virtual}]
    }
    lassign [model::line $tops $befores] gain offset
    lassign [model::line [lrange $befores 1 2] $drops] slope drop
    set high($index) [expr {[lindex $befores 0] / $supply}]
    set low($index) [expr {[lindex $node end] / $supply}]
    set record($index) [list $times $node]
    dict set parameters $index [dict create vdd $supply threshold $threshold \
        det_delay_ns [expr {1e9 * ([model::falls $times $det [expr {$supply / 2}] $legs] - $crossing)}] \
        det_rise_ns [expr {1e9 * ([model::rises $times $det [expr {$supply / 2}] $conn_time] - $conn_time)}] \
        insertion_ns $insertion($index) tap_ns $tap_delay($index) drop_v $drop drop_slope $slope units [expr {1 << $select}]]
    foreach role {0 1} {
        set starts($index,$role) [lmap plate $plates($index,$role) {expr {($gain * $plate + $offset) / $supply}}]
    }
    puts stderr "$supply V: start [format %.5f $gain] of the plate [format %+.2f [expr {1e3 * $offset}]] mV,\
        step [format %.2f [expr {1e3 * [lindex $drops 0]}]] and [format %.2f [expr {1e3 * [lindex $drops 1]}]] mV\
        at codes 384 and 256, threshold [format %.5f $threshold],\
        crossing [format %.2f [expr {1e6 * ($crossing - $conn_time)}]] us from code 512"
    incr index
}

# one grid of fractions of vdd inside every record
set grid_high [expr {min($high(0), $high(1), $high(2)) - 0.005}]
set grid_low [expr {max($low(0), $low(1), $low(2)) + 0.0005}]
set trajectories {}
foreach index {0 1 2} {
    lassign $record($index) times node
    lappend trajectories [lmap value [model::trajectory $times $node $legs [lindex $supplies $index] \
        $grid_low $grid_high $model::grid] {expr {1e9 * $value}}]
}
set path [file join $folder model.txt]
model::write $path [lmap index {0 1 2} {dict get $parameters $index}] $grid_low $grid_high $trajectories \
    [lmap index {0 1 2} {list $starts($index,0) $starts($index,1)}]

# code 512 on transistors at the corner's supply, against the model
set data [file join $folder code512.txt]
set span [expr {177 * $clock + $legs_delay * $clock + 4.0 * $expected}]
set table [run code512 [cross::deck "model code512" $header $netlist 512 $select $span $data {} dac {} \
    [expr {$expected / $step_fraction}] v(vth)] $data]
set t512 [cross::crossing_time $table $vdd]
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
