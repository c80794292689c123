package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure crossing.tcl]
source [file join $root benches cross deck.tcl]

proc cross_test_file {name text} {
    set path [makeFile {} $name]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# conn rises at 1 us, the node shares to 0.8 V and falls linearly to 0 at 1001 us
proc cross_discharge {vth {conn_at 1e-6}} {
    set times {0 0.9e-6}
    set node {0 0}
    set conn {0 0}
    lappend times $conn_at [expr {$conn_at + 1e-9}]
    lappend node 0 0.8
    lappend conn 0 1.8
    for {set k 1} {$k <= 100} {incr k} {
        set time [expr {$conn_at + 1e-9 + $k * 10e-6}]
        lappend times $time
        lappend node [expr {0.8 * (1.0 - $k / 100.0)}]
        lappend conn 1.8
    }
    set vths [lrepeat [llength $times] $vth]
    return [dict create time $times v(node) $node v(vth) $vths v(conn) $conn]
}

test read-table-1 {columns by name} -body {
    set path [cross_test_file good.txt " time v(node)\n 0 1\n 1e-6 0.5\n 2e-6 0.25\n"]
    set table [cross::read_table $path]
    list [dict get $table time] [dict get $table v(node)]
} -result {{0 1e-6 2e-6} {1 0.5 0.25}}

test read-table-2 {a garbled number fails} -body {
    cross::read_table [cross_test_file garbled.txt " time v(node)\n 0 1\n 1e-6 0.5x\n 2e-6 0.25\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-table-2b {nan from a failed simulation fails} -body {
    cross::read_table [cross_test_file nan.txt " time v(node)\n 0 1\n 1e-6 nan\n 2e-6 0.25\n"]
} -returnCodes error -match glob -result {*not a number: nan}

test read-table-3 {a short row fails} -body {
    cross::read_table [cross_test_file short.txt " time v(node)\n 0 1\n 1e-6\n 2e-6 0.25\n"]
} -returnCodes error -match glob -result {*expected 2 fields*}

test read-table-4 {a missing file fails} -body {
    cross::read_table [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*no such file*}

test first-crossing-1 {falling crossing is interpolated} -body {
    format %.6f [cross::first_crossing {0 1 2 3} {1.0 0.8 0.4 0.0} 0.5 fall]
} -result 1.750000

test first-crossing-2 {the rising direction finds the other edge} -body {
    format %.6f [cross::first_crossing {0 1 2 3 4} {1.0 0.0 0.0 1.0 1.0} 0.5 rise]
} -result 2.500000

test first-crossing-3 {no crossing fails} -body {
    cross::first_crossing {0 1 2} {1.0 0.9 0.8} 0.5 fall
} -returnCodes error -match glob -result {no fall crossing*}

test crossing-time-1 {known crossing, measured from conn} -body {
    # the node falls 0.8 V in 1000 us, so it reaches 0.2 V 750 us after conn
    format %.4f [expr {[cross::crossing_time [cross_discharge 0.2] 1.8] * 1e6}]
} -result 750.0005

test crossing-time-2 {a higher threshold gives an earlier crossing} -body {
    format %.4f [expr {[cross::crossing_time [cross_discharge 0.4] 1.8] * 1e6}]
} -result 500.0005

test crossing-time-3 {the time runs from conn, not from zero} -body {
    format %.4f [expr {[cross::crossing_time [cross_discharge 0.2 101e-6] 1.8] * 1e6}]
} -result 750.0005

test crossing-time-3b {a glitch of the node before conn is ignored} -body {
    set table [cross_discharge 0.2]
    dict set table v(node) [lreplace [dict get $table v(node)] 1 1 0.5]
    format %.4f [expr {[cross::crossing_time $table 1.8] * 1e6}]
} -result 750.0005

test crossing-time-4 {a missing vector fails} -body {
    set table [cross_discharge 0.2]
    dict unset table v(vth)
    cross::crossing_time $table 1.8
} -returnCodes error -result {missing vector v(vth)}

test crossing-time-5 {a node that never rises above vth fails} -body {
    cross::crossing_time [cross_discharge 0.9] 1.8
} -returnCodes error -match glob -result {no rise crossing*}

test crossing-time-6 {a node that never falls back through vth fails} -body {
    set table [cross_discharge 0.2]
    set node [dict get $table v(node)]
    dict set table v(node) [concat [lrange $node 0 2] [lrepeat [expr {[llength $node] - 3}] 0.8]]
    cross::crossing_time $table 1.8
} -returnCodes error -match glob -result {no fall crossing*}

test crossing-time-7 {a falling start edge and a fixed level, with the node already above it} -body {
    # the charge switch opens at 1 us, the node falls 0.8 V in 1000 us from 0.8 V
    set table [cross_discharge 0.2]
    dict set table v(charge) [lmap level [dict get $table v(conn)] {expr {1.8 - $level}}]
    dict set table v(node) [lreplace [dict get $table v(node)] 0 2 0.8 0.8 0.8]
    dict unset table v(vth)
    format %.4f [expr {[cross::crossing_time $table 1.8 {v(charge) fall} 0.18] * 1e6}]
} -result 775.0005

test crossing-time-8 {a fixed level above the vector's gives an earlier crossing} -body {
    set table [cross_discharge 0.2]
    format %.4f [expr {[cross::crossing_time $table 1.8 {v(conn) rise} 0.4] * 1e6}]
} -result 500.0005

test crossing-time-9 {an unknown edge fails} -body {
    cross::crossing_time [cross_discharge 0.2] 1.8 {v(conn) up}
} -returnCodes error -result {unknown edge: up}

test crossing-time-10 {a missing start vector fails} -body {
    cross::crossing_time [cross_discharge 0.2] 1.8 {v(charge) fall} 0.18
} -returnCodes error -result {missing vector v(charge)}

test rising-steps-1 {eight rising times give seven steps} -body {
    cross::rising_steps {10 11 12 13 14 15 16 17}
} -result 7

test rising-steps-2 {falling order gives none} -body {
    cross::rising_steps {17 16 15 14 13 12 11 10}
} -result 0

test rising-steps-3 {one dip and one tie cost two steps} -body {
    cross::rising_steps {10 11 10.5 13 13 15 16 17}
} -result 5

test rising-steps-4 {a garbled time fails} -body {
    cross::rising_steps {10 11 x 13}
} -returnCodes error -result {crossing time is not a number}

test rising-steps-5 {a single time fails} -body {
    cross::rising_steps {10}
} -returnCodes error -result {need at least two crossing times}

test nearest-select-1 {nearest on a log scale, both orders} -body {
    list [cross::nearest_select {3 200e-6 4 100e-6} 125e-6] [cross::nearest_select {4 100e-6 3 200e-6} 125e-6]
} -result {4 4}

test nearest-select-2 {the wider select loses when it is further, both orders} -body {
    list [cross::nearest_select {3 140e-6 4 70e-6} 125e-6] [cross::nearest_select {4 70e-6 3 140e-6} 125e-6]
} -result {3 3}

test nearest-select-3 {a bad time fails} -body {
    cross::nearest_select {3 -1e-6} 125e-6
} -returnCodes error -match glob -result {bad crossing time*}

test predicted-select-1 {eight times too slow means three more widths} -body {
    list [cross::predicted_select 3 1e-3 125e-6] [cross::predicted_select 3 15.6e-6 125e-6] \
        [cross::predicted_select 6 1e-2 125e-6] [cross::predicted_select 1 1e-6 125e-6]
} -result {6 0 7 0}

test value-at-1 {linear interpolation} -body {
    cross::value_at {0 1 2} {0.0 1.0 3.0} 1.5
} -result 2.0

test sequence-1 {code bits go LSB first into the bit line} -body {
    set bits [dict get [cross::sequence 0x201] bit]
    lmap step $bits {lindex $step 1}
} -result {1 0 0 0 0 0 0 0 0 1}

test sequence-2 {clr falls one clock before conn rises, after the last share} -body {
    set sequence [cross::sequence 512]
    set clock 62.5e-9
    list [expr {round([lindex [dict get $sequence clr] end 0] / $clock)}] \
        [expr {round([dict get $sequence conn_time] / $clock)}] \
        [expr {round([lindex [dict get $sequence share] end 0] / $clock)}]
} -result {176 177 175}

test sequence-3 {a code out of range fails} -body {
    cross::sequence 1024
} -returnCodes error -result {code out of range: 1024}

test sequence-4 {the stack-alone node is released by clr early and held until conn would rise} -body {
    set sequence [cross::sequence 512]
    set clock 62.5e-9
    set charge [dict get $sequence charge]
    list [expr {round([lindex $charge 1 0] / $clock)}] [expr {round([lindex $charge end 0] / $clock)}] \
        [lindex $charge end 1] [expr {round([lindex [dict get $sequence plate_clr] end 0] / $clock)}]
} -result {16 177 0 16}

test deck-1 {the plate deck holds kit devices only, with gmin 1e-15 and one thread} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt {} plate]
    list [regexp -line {^\.option gmin=1e-15} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -nocase -line {^s(?!et\s|ave\s)\S*\s} $deck] [regexp -nocase {\ssw\s} $deck] \
        [regexp -line {^xcharge node charge start 0 sky130_fd_pr__nfet_01v8 } $deck] \
        [regexp -line {^xload vdd node vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=16 } $deck] \
        [llength [regexp -all -inline -line {^x\S+ .* mitdrop_\S+$} $deck]] \
        [regexp -line {^vclr clr_source 0 pwl\(0 \{1\*vdd\} 1\.000000e-06 } $deck]
} -result {1 1 0 0 1 1 1 1}

test deck-2 {the dac deck loads the node with the detector, bias and divider} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt {} dac]
    list [regexp -line {^xdetector vdd 0 node vth pbias det mitdrop_detector$} $deck] \
        [regexp -line {^xbias vdd 0 pbias mitdrop_bias$} $deck] \
        [regexp -line {^xdivider vdd 0 vth mitdrop_divider$} $deck] \
        [regexp -line {^xdac vdd 0 rst set bit share swap conn node mitdrop_dac$} $deck]
} -result {1 1 1 1}

test deck-3 {legs up to the select rise 16 clocks after conn, the others stay off} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 2 1e-3 data.txt]
    set rising {pwl(0 {0*vdd} 1.206250e-05 {0*vdd} 1.206350e-05 {1*vdd})}
    lmap i {0 1 2 3 7} {
        expr {[string first "vleg_en$i leg_en${i}_source 0 $rising" $deck] >= 0 ? 1 :
            [regexp -line "^vleg_en$i leg_en${i}_source 0 0$" $deck] ? 0 : "?"}
    }
} -result {1 1 1 0 0}

test deck-3b {the stack alone runs its legs from the start} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 2 1e-3 data.txt {} plate]
    lmap i {0 2 3} {regexp -line "^vleg_en$i leg_en${i}_source 0 \\{vdd\\}" $deck}
} -result {1 1 0}

test deck-4 {an unknown start fails} -body {
    cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt {} ideal
} -returnCodes error -result {unknown start: ideal}

test deck-5 {a halted dac run stops below vth once the legs run, at the given step} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt {} dac {} 5e-7 v(vth)]
    list [regexp -line {^barmed armed 0 v = time > 1\.206250e-05 \? 1 : 0$} $deck] \
        [regexp -line {^stop when v\(armed\) gt 0\.5 when v\(node\) lt v\(vth\)$} $deck] \
        [regexp -line {^tran 5\.000e-07 1\.0000e-03 0 5\.000e-07$} $deck] \
        [regexp -line {^\.option .*vntol=1e-9} $deck] \
        [regexp -line {^save v\(node\) v\(vth\) v\(conn\) v\(armed\)$} $deck]
} -result {1 1 1 1 1}

test deck-6 {a halted stack-alone run arms when the node is released, at a level in volts} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt {} plate {} {} 0.18]
    list [regexp -line {^barmed armed 0 v = time > 1\.106250e-05 \? 1 : 0$} $deck] \
        [regexp -line {^stop when v\(armed\) gt 0\.5 when v\(node\) lt 0\.18$} $deck] \
        [regexp -line {^tran 2\.500e-07 1\.0000e-03 0 2\.500e-07$} $deck] \
        [regexp -line {^save v\(node\) v\(charge\) v\(armed\)$} $deck]
} -result {1 1 1 1}

test deck-7 {without a halt the run has no stop and no flag} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt]
    list [regexp {stop when} $deck] [regexp {armed} $deck]
} -result {0 0}

test deck-8 {the stack takes pbias, from the real bias or from a kit mirror unit when alone} -body {
    set dac [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt]
    set plate [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 data.txt {} plate]
    list [regexp -line {^xstack vdd 0 node clr leg_en0 .* leg_en7 pbias mitdrop_stack$} $dac] \
        [regexp -line {^xbias vdd 0 pbias mitdrop_bias$} $dac] [regexp {xbiasp} $dac] \
        [regexp -line {^xstack vdd 0 node clr leg_en0 .* leg_en7 pbias mitdrop_stack$} $plate] \
        [regexp -line {^xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=1 } $plate] \
        [llength [regexp -all -inline -line {^xbiasr\d .*res_high_po} $plate]]
} -result {1 1 0 1 1 3}

test deck-9 {further codes reuse the process: the bit source changes in volts, and the saves and the halt come back} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 a.txt {} dac {} 5e-7 v(vth) \
        {{3 b.txt 1.8}}]
    set tail [string range $deck [string first "destroy all" $deck] end]
    list [regexp -line {^alter @vbit\[pwl\] = \[ 0 1\.8 1\.937500e-06 1\.8 1\.938500e-06 1\.8 2\.937500e-06 1\.8 2\.938500e-06 0 } $tail] \
        [regexp -line {^delete all$} $tail] \
        [regexp -line {^save v\(node\) v\(vth\) v\(conn\) v\(armed\)$} $tail] \
        [regexp -line {^stop when v\(armed\) gt 0\.5 when v\(node\) lt v\(vth\)$} $tail] \
        [regexp -line {^tran 5\.000e-07 1\.0000e-03 0 5\.000e-07$} $tail] \
        [regexp -line {^wrdata b\.txt v\(node\) v\(vth\) v\(conn\)$} $tail]
} -result {1 1 1 1 1 1}

test deck-10 {a further stack-alone code moves the start source} -body {
    set deck [cross::deck "cross test" header.spice cells.spice 512 4 1e-3 a.txt {} plate {} {} 0.18 \
        {{256 b.txt 1.8}}]
    regexp -line {^alter @vstart\[dc\] = 0\.45$} $deck
} -result 1

test deck-11 {the pwl points follow the steps, as expressions or as volts} -body {
    list [cross::points {{0 0} {1e-6 1}}] [cross::points {{0 1} {1e-6 0}} 1.62]
} -result {{0 {{0*vdd}} 1.000000e-06 {{0*vdd}} 1.001000e-06 {{1*vdd}}} {0 1.62 1.000000e-06 1.62 1.001000e-06 0}}

cleanupTests
