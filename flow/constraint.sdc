set period 62.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port groups
set asynchronous [get_ports -quiet {det run_d}]
set static [get_ports -quiet {sel* target* test_code*}]
set synchronous {}
foreach port [all_inputs -no_clocks] {
    if {$port ni [concat $asynchronous $static]} {
        lappend synchronous $port
    }
}

# budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period / 2}] $synchronous
set_input_delay {*}$outside -min 0 $synchronous
set_output_delay {*}$outside -max [expr {$period / 2}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# det and run_d change at any time and enter two-register synchronisers. The
# bound keeps each port's path to its first stage short, and hold is not checked.
set_input_delay -clock clk 0 $asynchronous
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# sel, target and test_code are set at test and held while the logic runs, so
# each gets one clock from its port with no hold check.
set_input_delay -clock clk 0 $static
set_max_delay $period -ignore_clock_latency -from $static
set_false_path -hold -from $static
