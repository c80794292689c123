`timescale 1ns / 1ps

// mitdrop_search with each step's sums handed back by the bench
module mitdrop_search_harness (
    input logic clk,
    input logic rst_n
);

    logic        start = 1'b0;
    logic [11:0] target = '0;
    logic        step_done = 1'b0, step_overflow = 1'b0, step_no_crossing = 1'b0;
    logic [25:0] n1 = '0, n2 = '0, n3 = '0;
    logic        step_start;
    logic [9:0]  trial, r;
    logic        done, error;

    mitdrop_search search (
        .clk,
        .rst_n,
        .start,
        .abort (1'b0),
        .target,
        .step_done,
        .step_overflow,
        .step_no_crossing,
        .n1,
        .n2,
        .n3,
        .step_start,
        .trial,
        .r,
        .done,
        .error
    );

    // each trial gets a fixed N1, an N1 - N3 that rises with the trial and an N1 - N2 from a ratio
    // that falls with it. Trials below no_crossing_below end without a crossing, overflow_trial
    // overflows and tie_trial meets the target exactly.
    int  no_crossing_below = 0;
    int  overflow_trial = -1;
    int  tie_trial = -1;
    real ratio_top = 0.30;
    real ratio_slope = 0.25;
    int  trials = 0;
    int  trial_log[16];

    function automatic longint difference3(input int value);
        return value == tie_trial ? 40960 : 40000 + 16 * value;
    endfunction

    function automatic longint difference2(input int value, input int target_value);
        if (value == tie_trial) return 10 * longint'(target_value);
        return longint'($floor(difference3(value) * (ratio_top - ratio_slope * value / 1024.0)));
    endfunction

    always @(negedge clk)
        if (step_start === 1'b1) begin
            int value;
            value = trial;
            if (trials < 16) trial_log[trials] = value;
            trials++;
            repeat (3) @(negedge clk);
            n1               = 26'(3_000_000);
            n2               = 26'(3_000_000 - difference2(value, int'(target)));
            n3               = 26'(3_000_000 - difference3(value));
            step_overflow    = value == overflow_trial;
            step_no_crossing = value < no_crossing_below;
            step_done        = 1'b1;
            @(negedge clk);
            step_done = 1'b0;
        end

    // the result the comparison must reach
    // icarus fails on a return from a loop body that declares a variable, so none is declared there
    function automatic int expected_r(input int target_value);
        int  value, candidate;
        bit  overflowed;
        value = 0;
        overflowed = 0;
        for (int b = 9; b >= 0; b--)
            if (!overflowed) begin
                candidate = value | (1 << b);
                if (candidate == overflow_trial) overflowed = 1;
                else if (candidate < no_crossing_below
                         || difference2(candidate, target_value) * 4096
                            > longint'(target_value) * difference3(candidate))
                    value = candidate;
            end
        return overflowed ? -1 : value;
    endfunction

    task automatic run(input int target_value, output bit finished);
        @(negedge clk);
        trials = 0;
        target = 12'(target_value);
        start  = 1'b1;
        @(negedge clk);
        start = 1'b0;
        finished = 1'b0;
        fork : wait_done
            begin
                @(posedge done);
                finished = 1'b1;
            end
            repeat (1000) @(negedge clk);
        join_any
        disable wait_done;
        @(negedge clk);
    endtask

endmodule
