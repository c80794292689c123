package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) mitdrop_logic_[pid]]
} else {
    set scratch /tmp/mitdrop_logic_[pid]
}
file mkdir $scratch
configure -tmpdir $scratch
set sources {mitdrop_sequencer.sv mitdrop_step.sv mitdrop_select.sv mitdrop_step_top.sv}

proc occurrences {text part} {
    set found 0
    set index [string first $part $text]
    while {$index >= 0} {
        incr found
        set index [string first $part $text [expr {$index + 1}]]
    }
    return $found
}

# copy of the rtl with text replaced
proc mutant {name edits} {
    global root sources
    set folder [file join [temporaryDirectory] logic_$name]
    file delete -force $folder
    file mkdir $folder
    foreach file $sources {
        file copy [file join $root rtl $file] $folder
    }
    foreach {file old new} $edits {
        set path [file join $folder $file]
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[occurrences $text $old] != 1} {
            error "$file: the text to replace is not found exactly once: $old"
        }
        set handle [open $path w]
        puts -nonewline $handle [string map [list $old $new] $text]
        close $handle
    }
    return $folder
}

# quick bench on a folder of rtl: exit status and output
proc bench {folder} {
    global root
    set status [catch {
        exec make -s -C $root logic-test LOGIC_RTL=$folder LOGIC_BUILD=$folder/build \
            LOGIC_FLAGS=+quick 2>@1
    } output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        return missing
    }
    return $value
}

# planted slips, each to be caught by the bench
set slips {
    share_overlaps_set {mitdrop_sequencer.sv
        {next_tick[3:0] >= 4'd8 && next_tick[3:0] < 4'd15}
        {next_tick[3:0] >= 4'd6 && next_tick[3:0] < 4'd13}}
    msb_first {mitdrop_sequencer.sv
        {dac_bit <= code_q[0];} {dac_bit <= code_q[9];}
        mitdrop_sequencer.sv
        {code_q[next_tick[7:4] + 4'd1]} {code_q[4'd8 - next_tick[7:4]]}}
    rst_into_set {mitdrop_sequencer.sv
        {rst     <= next_state == IDLE || next_state == CLEAR;}
        {rst     <= next_state == IDLE || next_state == CLEAR || next_state == GAP;}}
    clr_falls_with_conn {mitdrop_sequencer.sv
        {|| (next_state == CONVERT && next_tick != 8'd159)} {|| next_state == CONVERT}}
    phase_loaded_at_conn {mitdrop_sequencer.sv
        {phase  <= tap;} {}
        mitdrop_sequencer.sv
        {conn    <= next_state == DISCHARGE;}
        {conn    <= next_state == DISCHARGE; if (next_state == DISCHARGE) phase <= tap;}}
    m2_without_repeat {mitdrop_step.sv
        {12'd3 + 12'(repeat_index)} {12'd3}}
    m3_rounds_up {mitdrop_step.sv
        {12'd2 + 12'(repeat_index)} {12'd2 + 12'(repeat_index) + 12'd1}}
    tap_frozen {mitdrop_step.sv
        {tap          <= tap + 4'd1;} {tap          <= tap;}}
    tap_steps_by_two {mitdrop_step.sv
        {tap          <= tap + 4'd1;} {tap          <= tap + 4'd2;}}
    extra_group {mitdrop_step.sv
        {8'((9'd1 << group_log2) - 9'd1)} {8'(9'd1 << group_log2)}}
    accumulators_swapped {mitdrop_step.sv
        {2'd1:    n2 <= n2 + 26'(count);} {2'd1:    n3 <= n3 + 26'(count);}}
    no_arm_window {mitdrop_sequencer.sv
        {assign unarmed   = !seen && !det_sync && count == 16'(T_ARM - 1);}
        {assign unarmed   = 1'b0;}}
    falls_before_seen {mitdrop_sequencer.sv
        {assign falling   = seen && !det_sync;} {assign falling   = !det_sync;}}
    one_sync_flop {mitdrop_sequencer.sv
        {assign falling   = seen && !det_sync;} {assign falling   = seen && !det_meta;}}
    counter_doubles {mitdrop_sequencer.sv
        {count <= count + 16'd1;} {count <= count + 16'd2;}}
    counter_wraps {mitdrop_sequencer.sv
        {assign saturated = count == COUNT_MAX;} {assign saturated = 1'b0;}}
    overflow_unflagged {mitdrop_sequencer.sv
        {overflow <= 1'b1;} {overflow <= 1'b0;}}
    select_off_by_one {mitdrop_select.sv
        {3'(k) <= sel} {3'(k) < sel}}
    legs_run_at_conn {mitdrop_sequencer.sv
        {count >= 16'(RUN_DELAY - 1)} {count >= 16'd0}}
    legs_always_on {mitdrop_select.sv
        {leg_en[k] = run && 3'(k) <= sel;} {leg_en[k] = 3'(k) <= sel;}}
    roles_never_trade {mitdrop_step.sv
        {.role        (group[0]),} {.role        (1'b0),}}
    roles_trade_each_repeat {mitdrop_step.sv
        {.role        (group[0]),} {.role        (repeat_index[0]),}}
    swap_moves_at_conversion {mitdrop_sequencer.sv
        {                swap   <= role;
} {}
        mitdrop_sequencer.sv
        {            if (next_state == GAP)} {            if (next_state == GAP) swap <= group_role;
            if (next_state == GAP)}
        mitdrop_sequencer.sv
        {    logic        seen;} {    logic        seen;
    logic        group_role;
    always_ff @(posedge clk) if (state == IDLE && start) group_role <= role;}}
}

test logic-clean {the bench passes the rtl as it is} -body {
    lassign [bench [file join $root rtl]] status output
    list $status [figure $output failures] [figure $output unknown_outputs]
} -result {0 0 0}

foreach {name edits} $slips {
    test logic-$name "the bench catches $name" -body {
        lassign [bench [mutant $name $edits]] status output
        list $status [expr {[figure $output failures] > 0}]
    } -result {1 1}
}

test logic-phase-unreset {an output left out of reset is counted as unknown} -body {
    set folder [mutant phase_unreset {mitdrop_sequencer.sv {            phase   <= '0;
} {}}]
    lassign [bench $folder] status output
    list $status [expr {[figure $output unknown_outputs] > 0}]
} -result {1 1}

test logic-missing-file {a missing source stops the bench} -body {
    set folder [mutant missing {}]
    file delete [file join $folder mitdrop_step.sv]
    lassign [bench $folder] status output
    list $status [figure $output failures]
} -result {1 missing}

test logic-compile-error {a source that does not compile stops the bench} -body {
    set folder [mutant garbled {mitdrop_select.sv {endmodule} {endmodul}}]
    lassign [bench $folder] status output
    list $status [figure $output failures]
} -result {1 missing}

foreach folder [glob -nocomplain -directory $scratch *] {
    file delete -force $folder
}
cleanupTests
file delete -force $scratch
