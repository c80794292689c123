`timescale 1ns / 1ps

module mitdrop_cosim #(
    parameter string NAME = ""
) (
    input  logic       det,
    input  logic       run_d,
    output logic       rst,
    output logic       set,
    output logic       dac_bit,
    output logic       share,
    output logic       swap,
    output logic       clr,
    output logic       conn,
    output logic       run,
    output logic [8:0] phase,
    output logic [7:0] leg_en,
    output logic       finished
);

    localparam real PERIOD = 62.5;

    int r_value = 380;
    int sel_value = 3;
    int group_value = 0;
    int start_ns = 2000;
    int target_count = 0;
    int clock_limit = 0;
    longint clock_estimate;
    bit probing = 1'b0;
    bit probe_done = 1'b0;
    int probe_count;
    int probe_bound;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [9:0]  r;
    logic [3:0]  group_log2;
    logic [2:0]  sel;
    logic [25:0] n1, n2, n3;
    logic [15:0] count;
    logic        busy, done, overflow, no_crossing, calibration_failed;

    mitdrop_step_top logic_top (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        void'($value$plusargs({"r", NAME, "=%d"}, r_value));
        void'($value$plusargs({"sel", NAME, "=%d"}, sel_value));
        void'($value$plusargs({"group_log2", NAME, "=%d"}, group_value));
        void'($value$plusargs("start_ns=%d", start_ns));
        void'($value$plusargs("target_count=%d", target_count));
        void'($value$plusargs("clock_limit=%d", clock_limit));
        r          = 10'(r_value);
        sel        = 3'(sel_value);
        group_log2 = 4'(group_value);
        $display("r%s = %0d", NAME, r_value);
    end

    // the widest select whose count at r stays at or above the target
    function automatic int select_for(int count_at_seven, int target);
        int choice = 7;
        while (choice > 0 && count_at_seven * (1 << (8 - choice)) <= target)
            choice--;
        return choice;
    endfunction

    always @(posedge logic_top.sequencer.done)
        if (probing) probe_done = 1'b1;

    // reset, an optional probe at the widest select, then one step
    initial begin
        finished = 1'b0;
        #(PERIOD * 4) rst_n = 1'b1;
        #(start_ns);
        if (target_count > 0) begin
            probing = 1'b1;
            sel = 3'd7;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;

            // a probe whose count alone puts the step over the limit ends there
            probe_bound = clock_limit / (12 * (1 << group_value)) - 200;
            while (!probe_done && !(clock_limit > 0 && count > probe_bound))
                @(posedge clk or posedge logic_top.sequencer.done);
            #1 probe_count = count;
            if (!probe_done) $display("probe_stopped%s = 1", NAME);
            @(negedge clk) rst_n = 1'b0;
            repeat (20) @(negedge clk);
            rst_n = 1'b1;
            sel = 3'(select_for(probe_count, target_count));
            probing = 1'b0;
            $display("probe_discharges%s = 1", NAME);
            $display("probe_count%s = %0d", NAME, probe_count);
            repeat (20) @(negedge clk);
        end
        $display("sel%s = %0d", NAME, sel);

        // twelve discharges a group at the chosen select, each with about 200 clocks of
        // conversion; a step longer than the limit is not simulated
        clock_estimate = 64'(12) * (64'(1) << group_value) *
                         (64'(probe_count) * (64'(1) << (7 - sel)) + 64'(200));
        if (target_count > 0 && clock_limit > 0 && clock_estimate > clock_limit) begin
            $display("step_clock_estimate%s = %0d", NAME, clock_estimate);
            $display("step_clock_limit%s = %0d", NAME, clock_limit);
        end else begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge done);
            @(negedge clk);
            $display("n1%s = %0d", NAME, n1);
            $display("n2%s = %0d", NAME, n2);
            $display("n3%s = %0d", NAME, n3);
            $display("step_overflow%s = %0d", NAME, overflow);
            $display("step_no_crossing%s = %0d", NAME, no_crossing);
            $display("calibration_failed%s = %0d", NAME, calibration_failed);
        end
        finished = 1'b1;
    end

    // The co-simulation lags every logic output by its 200 ns delay, so the round trip from run
    // to run_d that the calibration times is not the circuit's and the calibration fails. The
    // bench therefore sets the calibrated taps itself (first tap past one clock and taps a clock,
    // from the phase bench at tt) and keeps the line still until the step.
    int tap_low_value = 96;
    int tap_span_value = 112;
    initial begin
        void'($value$plusargs("tap_low=%d", tap_low_value));
        void'($value$plusargs("tap_span=%d", tap_span_value));
        force logic_top.tap_low = 9'(tap_low_value);
        force logic_top.tap_span = 9'(tap_span_value);
        force logic_top.cal_run = 1'b0;
        force logic_top.cal_busy = 1'b0;
        force logic_top.calibration_failed = 1'b0;
        $display("tap_low%s = %0d", NAME, tap_low_value);
        $display("tap_span%s = %0d", NAME, tap_span_value);
    end

    always @(logic_top.cal_start)
        if (logic_top.cal_start) force logic_top.cal_done = 1'b1;
        else force logic_top.cal_done = 1'b0;

    // each discharge as it ends
    always @(posedge logic_top.sequencer.done) if (!probing) begin
        #1;
        $display("count%s = %0d", NAME, count);
        $display("code%s = %0d", NAME, logic_top.sequencer.code_q);
    end

endmodule

// two circuits side by side for the supply bench
module mitdrop_cosim_pair (
    input  logic        det_low,
    input  logic        run_d_low,
    input  logic        det_high,
    input  logic        run_d_high,
    output logic [25:0] low,
    output logic [25:0] high
);

    mitdrop_cosim #(.NAME("_low")) circuit_low (
        .det(det_low), .run_d(run_d_low), .rst(low[25]), .set(low[24]), .dac_bit(low[23]),
        .share(low[22]), .swap(low[21]), .clr(low[20]), .conn(low[19]), .run(low[18]),
        .phase(low[17:9]), .leg_en(low[8:1]), .finished(low[0])
    );

    mitdrop_cosim #(.NAME("_high")) circuit_high (
        .det(det_high), .run_d(run_d_high), .rst(high[25]), .set(high[24]), .dac_bit(high[23]),
        .share(high[22]), .swap(high[21]), .clr(high[20]), .conn(high[19]), .run(high[18]),
        .phase(high[17:9]), .leg_en(high[8:1]), .finished(high[0])
    );

endmodule
