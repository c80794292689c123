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
set sources {mitdrop_select.sv mitdrop_sequencer.sv mitdrop_phase_cal.sv mitdrop_phase_map.sv mitdrop_step.sv
    mitdrop_search.sv mitdrop_test.sv mitdrop_logic.sv mitdrop_step_top.sv}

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
    phase_loaded_at_run {mitdrop_sequencer.sv
        {phase  <= tap;} {}
        mitdrop_sequencer.sv
        {            run     <= state == DISCHARGE}
        {            if (count == 16'(RUN_DELAY - 1)) phase <= tap;
            run     <= state == DISCHARGE}}
    abort_ignored_by_sequencer {mitdrop_sequencer.sv
        {if (state == CONVERT || state == DISCHARGE) next_state = RELEASE;}
        {next_state = state;}}
    m2_without_repeat {mitdrop_step.sv
        {12'd3 + 12'(repeat_index)} {12'd3}}
    m3_rounds_up {mitdrop_step.sv
        {12'd2 + 12'(repeat_index)} {12'd2 + 12'(repeat_index) + 12'd1}}
    order_never_reversed {mitdrop_step.sv
        {assign slot = repeat_index[0] ? 2'd2 - discharge : discharge;} {assign slot = discharge;}}
    order_reversed_by_group {mitdrop_step.sv
        {assign slot = repeat_index[0] ?} {assign slot = group[0] ?}}
    phase_not_rounded {mitdrop_phase_map.sv
        {product + (20'd1 << (group_log2 + 4'd1))} {product}}
    phase_groups_in_order {mitdrop_phase_map.sv
        {{group_reversed >> (4'd9 - group_log2), repeat_index}} {{group, repeat_index}}}
    phase_without_quarters {mitdrop_phase_map.sv
        {group_reversed >> (4'd9 - group_log2), repeat_index} {group_reversed >> (4'd9 - group_log2), 2'd0}}
    extra_group {mitdrop_step.sv
        {9'((10'd1 << group_log2) - 10'd1)} {9'(10'd1 << group_log2)}}
    groups_one_short {mitdrop_step.sv
        {group_last  <= 9'((10'd1 << groups_chosen) - 10'd1);}
        {group_last  <= 9'((10'd1 << groups_chosen) - 10'd2);}}
    groups_for_half_target {mitdrop_step.sv
        {(28'(result) << (i + 2))} {(28'(result) << (i + 3))}}
    single_group_allowed {mitdrop_step.sv
        {for (int i = 9; i >= 1; i--)} {for (int i = 9; i >= 0; i--)}}
    accumulators_swapped {mitdrop_step.sv
        {2'd1:    n2 <= n2 + 26'(count);} {2'd1:    n3 <= n3 + 26'(count);}}
    narrowing_skipped {mitdrop_step.sv
        {shift   <= shift_needed;} {shift   <= '0;}}
    narrowing_past_zero {mitdrop_step.sv
        {shift_needed = sel_q;} {shift_needed = 3'd7;}}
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
        {leg_en[k] = enable && 3'(k) <= sel;} {leg_en[k] = 3'(k) <= sel;}}
    roles_never_trade {mitdrop_step.sv
        {assign role = group[0];} {assign role = 1'b0;}}
    roles_trade_each_repeat {mitdrop_step.sv
        {assign role = group[0];} {assign role = repeat_index[0];}}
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
    comparison_reversed {mitdrop_search.sv
        {(difference2 <<< 12) > product} {(difference2 <<< 12) < product}}
    tie_kept {mitdrop_search.sv
        {(difference2 <<< 12) > product} {(difference2 <<< 12) >= product}}
    target_doubled {mitdrop_search.sv
        {multiplicand <= multiplicand <<< 1;} {multiplicand <= multiplicand <<< 2;}}
    no_crossing_too_large {mitdrop_search.sv
        {if (too_small || (difference2 <<< 12) > product)} {if (!too_small && (difference2 <<< 12) > product)}}
    overflow_ignored_by_search {mitdrop_search.sv
        {if (step_overflow) begin} {if (1'b0) begin}}
    search_skips_last_bit {mitdrop_search.sv
        {if (mask == 10'd1) begin} {if (mask == 10'd2) begin}}
    calibration_samples_late {mitdrop_phase_cal.sv
        {if (tick == 5'd2) early <= sample_sync;} {if (tick == 5'd3) early <= sample_sync;}}
    calibration_without_synchroniser {mitdrop_phase_cal.sv
        {assign passed     = second ? !sample_sync : !early;}
        {assign passed     = second ? !sample : !early;}}
    calibration_span_from_zero {mitdrop_phase_cal.sv
        {tap_span <= found_next - tap_low;} {tap_span <= found_next;}}
    calibration_never_fails {mitdrop_phase_cal.sv
        {failed   <= tap_low == '0 || found_next == 9'd511 || found_next <= tap_low;}
        {failed   <= 1'b0;}}
    test_mode_not_aborting {mitdrop_logic.sv
        {assign abort       = (search_mode && testing_asked) ||} {assign abort       =}}
    test_select_from_search {mitdrop_logic.sv
        {assign seq_sel   = test_mode ? sel : sel_effective;} {assign seq_sel   = sel_effective;}}
    done_low_in_test_mode {mitdrop_logic.sv
        {assign done  = test_mode ? test_valid : search_done_q;} {assign done  = search_done_q;}}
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
