`timescale 1ns / 1ps

module mitdrop_step_top #(
    parameter int T_ARM = 64,
    parameter int RUN_DELAY = 16,
    parameter int SETTLE = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  r,
    input  logic [3:0]  group_log2,
    input  logic [2:0]  sel,
    input  logic        det,
    input  logic        run_d,
    output logic        rst,
    output logic        set,
    output logic        dac_bit,
    output logic        share,
    output logic        swap,
    output logic        clr,
    output logic        conn,
    output logic        run,
    output logic [8:0]  phase,
    output logic [7:0]  leg_en,
    output logic [25:0] n1,
    output logic [25:0] n2,
    output logic [25:0] n3,
    output logic [15:0] count,
    output logic        busy,
    output logic        done,
    output logic        overflow,
    output logic        no_crossing,
    output logic        calibration_failed
);

    logic        cal_start, cal_run, cal_busy, cal_done;
    logic [8:0]  cal_phase, tap_low, tap_span;
    logic        step_start, step_busy;
    logic        step_done;
    logic        seq_start, seq_role, seq_run, seq_busy, seq_done, seq_overflow, seq_no_crossing;
    logic [9:0]  seq_code;
    logic [8:0]  seq_tap, seq_phase;
    logic [2:0]  sel_effective;

    // calibration, then the step
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal_start  <= 1'b0;
            step_start <= 1'b0;
            step_busy  <= 1'b0;
        end else begin
            cal_start  <= start && !busy;
            step_start <= cal_done;
            if (step_start) step_busy <= 1'b1;
            if (step_done) step_busy <= 1'b0;
        end

    mitdrop_phase_cal #(.SETTLE(SETTLE)) calibration (
        .clk,
        .rst_n,
        .start    (cal_start),
        .abort    (1'b0),
        .run_d,
        .run      (cal_run),
        .phase    (cal_phase),
        .tap_low,
        .tap_span,
        .failed   (calibration_failed),
        .busy     (cal_busy),
        .done     (cal_done)
    );

    mitdrop_step step (
        .clk,
        .rst_n,
        .start           (step_start),
        .abort           (1'b0),
        .r,
        .group_log2,
        .group_auto      (1'b0),
        .sel,
        .tap_low,
        .tap_span,
        .count,
        .seq_busy,
        .seq_done,
        .seq_overflow,
        .seq_no_crossing,
        .seq_start,
        .code            (seq_code),
        .tap             (seq_tap),
        .role            (seq_role),
        .sel_effective,
        .n1,
        .n2,
        .n3,
        .done            (step_done),
        .overflow,
        .no_crossing
    );

    mitdrop_sequencer #(.T_ARM(T_ARM), .RUN_DELAY(RUN_DELAY)) sequencer (
        .clk,
        .rst_n,
        .start       (seq_start),
        .abort       (1'b0),
        .code        (seq_code),
        .tap         (seq_tap),
        .role        (seq_role),
        .sel         (sel_effective),
        .det,
        .rst,
        .set,
        .dac_bit,
        .share,
        .swap,
        .clr,
        .conn,
        .run         (seq_run),
        .phase       (seq_phase),
        .leg_en,
        .count,
        .busy        (seq_busy),
        .done        (seq_done),
        .overflow    (seq_overflow),
        .no_crossing (seq_no_crossing)
    );

    assign run   = seq_run || cal_run;
    assign phase = cal_busy ? cal_phase : seq_phase;
    assign busy  = cal_busy || step_busy || cal_start || step_start;
    assign done  = step_done;

endmodule
