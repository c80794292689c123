`timescale 1ns / 1ps

module mitdrop_logic #(
    parameter int T_ARM = 64,
    parameter int RUN_DELAY = 16,
    parameter int TARGET_COUNT = 2 ** 17,
    parameter int N1_MIN = 0,
    parameter int SETTLE = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  sel,
    input  logic [11:0] target,
    input  logic        test_en,
    input  logic [9:0]  test_code,
    input  logic        det,
    input  logic        run_d,
    output logic [9:0]  r,
    output logic        done,
    output logic        error,
    output logic [15:0] count,
    output logic        rst,
    output logic        set,
    output logic        dac_bit,
    output logic        share,
    output logic        swap,
    output logic        clr,
    output logic        conn,
    output logic        run,
    output logic [8:0]  phase,
    output logic [7:0]  leg_en
);

    typedef enum logic [2:0] {
        IDLE,
        SEARCH_CAL,
        SEARCHING,
        TEST_ENTER,
        TEST_CAL,
        TESTING
    } mode_t;

    mode_t       mode;
    logic        start_q;
    logic        testing_asked;
    logic        search_mode, test_mode, abort;
    logic        search_done_q, search_error_q;

    logic        cal_start, cal_run, cal_busy, cal_done, cal_failed;
    logic [8:0]  cal_phase, tap_low, tap_span;

    logic        search_start, search_done, search_error;
    logic [9:0]  trial;

    logic        step_start, step_done, step_overflow, step_no_crossing;
    logic        step_seq_start, step_role;
    logic [9:0]  step_code;
    logic [8:0]  step_tap;
    logic [2:0]  sel_effective;
    logic [25:0] n1, n2, n3;

    logic        test_seq_start, test_valid, test_flag;
    logic [9:0]  test_code_q;

    logic        seq_start, seq_role, seq_run, seq_busy, seq_done, seq_overflow, seq_no_crossing;
    logic [9:0]  seq_code;
    logic [8:0]  seq_tap, seq_phase;
    logic [2:0]  seq_sel;
    logic [15:0] seq_count;

    // mode changes
    assign search_mode = mode == SEARCH_CAL || mode == SEARCHING;
    assign test_mode   = mode == TEST_ENTER || mode == TEST_CAL || mode == TESTING;
    assign abort       = (search_mode && testing_asked) || (test_mode && !testing_asked);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode           <= IDLE;
            start_q        <= 1'b0;
            testing_asked  <= 1'b0;
            cal_start      <= 1'b0;
            search_start   <= 1'b0;
            search_done_q  <= 1'b0;
            search_error_q <= 1'b0;
        end else begin
            start_q       <= start;
            testing_asked <= test_en;
            cal_start     <= 1'b0;
            search_start  <= 1'b0;
            case (mode)
                IDLE:
                    if (testing_asked) begin
                        mode           <= TEST_ENTER;
                        search_done_q  <= 1'b0;
                        search_error_q <= 1'b0;
                    end else if (start && !start_q) begin
                        mode           <= SEARCH_CAL;
                        cal_start      <= 1'b1;
                        search_done_q  <= 1'b0;
                        search_error_q <= 1'b0;
                    end

                SEARCH_CAL:
                    if (testing_asked)
                        mode <= TEST_ENTER;
                    else if (cal_done) begin
                        if (cal_failed) begin
                            search_done_q  <= 1'b1;
                            search_error_q <= 1'b1;
                            mode           <= IDLE;
                        end else begin
                            search_start <= 1'b1;
                            mode         <= SEARCHING;
                        end
                    end

                SEARCHING:
                    if (testing_asked)
                        mode <= TEST_ENTER;
                    else if (search_done) begin
                        search_done_q  <= 1'b1;
                        search_error_q <= search_error;
                        mode           <= IDLE;
                    end

                TEST_ENTER:
                    if (!testing_asked)
                        mode <= IDLE;
                    else if (!seq_busy) begin
                        cal_start <= 1'b1;
                        mode      <= TEST_CAL;
                    end

                TEST_CAL:
                    if (!testing_asked)
                        mode <= IDLE;
                    else if (cal_done)
                        mode <= TESTING;

                default:
                    if (!testing_asked) mode <= IDLE;
            endcase
            if (abort) begin
                search_done_q  <= 1'b0;
                search_error_q <= 1'b0;
            end
        end

    mitdrop_phase_cal #(.SETTLE(SETTLE)) calibration (
        .clk,
        .rst_n,
        .start    (cal_start),
        .abort,
        .run_d,
        .run      (cal_run),
        .phase    (cal_phase),
        .tap_low,
        .tap_span,
        .failed   (cal_failed),
        .busy     (cal_busy),
        .done     (cal_done)
    );

    mitdrop_search search (
        .clk,
        .rst_n,
        .start            (search_start),
        .abort,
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
        .done             (search_done),
        .error            (search_error)
    );

    mitdrop_step #(.TARGET_COUNT(TARGET_COUNT), .N1_MIN(N1_MIN)) step (
        .clk,
        .rst_n,
        .start           (step_start),
        .abort,
        .r               (trial),
        .group_log2      (4'd1),
        .group_auto      (1'b1),
        .sel,
        .tap_low,
        .tap_span,
        .count           (seq_count),
        .seq_busy,
        .seq_done,
        .seq_overflow,
        .seq_no_crossing,
        .seq_start       (step_seq_start),
        .code            (step_code),
        .tap             (step_tap),
        .role            (step_role),
        .sel_effective,
        .n1,
        .n2,
        .n3,
        .done            (step_done),
        .overflow        (step_overflow),
        .no_crossing     (step_no_crossing)
    );

    mitdrop_test test (
        .clk,
        .rst_n,
        .enable          (mode == TESTING && testing_asked),
        .test_code,
        .seq_busy,
        .seq_done,
        .seq_overflow,
        .seq_no_crossing,
        .seq_start       (test_seq_start),
        .code            (test_code_q),
        .valid           (test_valid),
        .flag            (test_flag)
    );

    // one sequencer for the search and the test mode
    assign seq_start = step_seq_start || test_seq_start;
    assign seq_code  = test_mode ? test_code_q : step_code;
    assign seq_tap   = test_mode ? tap_low : step_tap;
    assign seq_role  = test_mode ? 1'b0 : step_role;
    assign seq_sel   = test_mode ? sel : sel_effective;

    mitdrop_sequencer #(.T_ARM(T_ARM), .RUN_DELAY(RUN_DELAY)) sequencer (
        .clk,
        .rst_n,
        .start       (seq_start),
        .abort,
        .code        (seq_code),
        .tap         (seq_tap),
        .role        (seq_role),
        .sel         (seq_sel),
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
        .count       (seq_count),
        .busy        (seq_busy),
        .done        (seq_done),
        .overflow    (seq_overflow),
        .no_crossing (seq_no_crossing)
    );

    // pins
    assign run   = seq_run || cal_run;
    assign phase = cal_busy ? cal_phase : seq_phase;
    assign done  = test_mode ? test_valid : search_done_q;
    assign error = test_mode ? test_flag : search_error_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (seq_done)
            count <= seq_count;

endmodule
