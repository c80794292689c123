`timescale 1ns / 1ps

module mitdrop_step #(
    parameter int TARGET_COUNT = 2 ** 17,
    parameter int N1_MIN = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [9:0]  r,
    input  logic [3:0]  group_log2,
    input  logic        group_auto,
    input  logic [2:0]  sel,
    input  logic [8:0]  tap_low,
    input  logic [8:0]  tap_span,
    input  logic [15:0] count,
    input  logic        seq_busy,
    input  logic        seq_done,
    input  logic        seq_overflow,
    input  logic        seq_no_crossing,
    output logic        seq_start,
    output logic [9:0]  code,
    output logic [8:0]  tap,
    output logic        role,
    output logic [2:0]  sel_effective,
    output logic [25:0] n1,
    output logic [25:0] n2,
    output logic [25:0] n3,
    output logic        done,
    output logic        overflow,
    output logic        no_crossing
);

    typedef enum logic [1:0] {
        IDLE,
        ISSUE,
        WAIT
    } state_t;

    state_t      state;
    logic [9:0]  r_q;
    logic [2:0]  sel_q;
    logic [2:0]  shift;
    logic [8:0]  group;
    logic [8:0]  group_last;
    logic [1:0]  repeat_index;
    logic [1:0]  discharge;
    logic [1:0]  slot;
    logic        first, shifted;
    logic [9:0]  code2, code3;
    logic        last_repeat;
    logic [3:0]  groups_chosen;
    logic [2:0]  shift_needed;
    logic [3:0]  groups_log2;
    logic [15:0] result;

    // codes of this repeat
    // m2 and m3 carry the repeat index so that four repeats sum to exactly 3r and 2r.
    assign code2 = 10'((12'(r_q) * 12'd3 + 12'(repeat_index)) >> 2);
    assign code3 = 10'((12'(r_q) * 12'd2 + 12'(repeat_index)) >> 2);

    // odd repeats run m3, m2, m1
    assign slot = repeat_index[0] ? 2'd2 - discharge : discharge;
    assign code = slot == 2'd0 ? r_q : slot == 2'd1 ? code2 : code3;
    assign role = group[0];

    mitdrop_phase_map phase_map (
        .group_log2   (groups_log2),
        .group,
        .repeat_index,
        .tap_low,
        .tap_span,
        .tap
    );

    // the choices below see the count only at seq_done, so they do not toggle with the counter.
    assign result = seq_done ? count : '0;

    // groups from the first n1, at least two
    always_comb begin
        groups_chosen = 4'd9;
        for (int i = 9; i >= 1; i--)
            if ((28'(result) << (i + 2)) >= 28'(TARGET_COUNT)) groups_chosen = 4'(i);
    end

    // narrower stack for a short first n1
    if (N1_MIN > 0) begin : narrowing
        always_comb begin
            shift_needed = sel_q;
            for (int s = 7; s >= 1; s--)
                if ((24'(result) << s) >= 24'(N1_MIN) && 3'(s) < sel_q) shift_needed = 3'(s);
        end
    end else begin : no_narrowing
        assign shift_needed = '0;
    end

    assign sel_effective = sel_q - shift;
    assign last_repeat   = discharge == 2'd2 && repeat_index == 2'd3 && group == group_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            r_q          <= '0;
            sel_q        <= '0;
            shift        <= '0;
            groups_log2  <= '0;
            group_last   <= '0;
            group        <= '0;
            repeat_index <= '0;
            discharge    <= '0;
            first        <= 1'b0;
            shifted      <= 1'b0;
            seq_start    <= 1'b0;
            n1           <= '0;
            n2           <= '0;
            n3           <= '0;
            done         <= 1'b0;
            overflow     <= 1'b0;
            no_crossing  <= 1'b0;
        end else begin
            seq_start <= 1'b0;
            done      <= 1'b0;
            case (state)
                IDLE:
                    if (start && !abort) begin
                        r_q          <= r;
                        sel_q        <= sel;
                        shift        <= '0;
                        groups_log2  <= group_auto ? 4'd1 : group_log2;
                        group_last   <= group_auto ? 9'd1 : 9'((10'd1 << group_log2) - 10'd1);
                        group        <= '0;
                        repeat_index <= '0;
                        discharge    <= '0;
                        first        <= 1'b1;
                        shifted      <= 1'b0;
                        n1           <= '0;
                        n2           <= '0;
                        n3           <= '0;
                        overflow     <= 1'b0;
                        no_crossing  <= 1'b0;
                        state        <= ISSUE;
                    end

                ISSUE:
                    if (!seq_busy) begin
                        seq_start <= 1'b1;
                        state     <= WAIT;
                    end

                default:
                    if (seq_done) begin
                        state <= ISSUE;
                        if (seq_overflow || seq_no_crossing) begin
                            overflow    <= seq_overflow;
                            no_crossing <= seq_no_crossing;
                            done        <= 1'b1;
                            state       <= IDLE;
                        end else if (first && N1_MIN > 0 && !shifted && sel_q != 3'd0
                                     && 32'(count) < N1_MIN) begin
                            // first discharge again, on a narrower stack
                            shift   <= shift_needed;
                            shifted <= 1'b1;
                        end else begin
                            first <= 1'b0;
                            if (first && group_auto) begin
                                groups_log2 <= groups_chosen;
                                group_last  <= 9'((10'd1 << groups_chosen) - 10'd1);
                            end
                            case (slot)
                                2'd0:    n1 <= n1 + 26'(count);
                                2'd1:    n2 <= n2 + 26'(count);
                                default: n3 <= n3 + 26'(count);
                            endcase
                            if (last_repeat) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else if (discharge == 2'd2) begin
                                discharge    <= '0;
                                repeat_index <= repeat_index + 2'd1;
                                if (repeat_index == 2'd3) group <= group + 9'd1;
                            end else
                                discharge <= discharge + 2'd1;
                        end
                    end
            endcase

            if (abort) begin
                state     <= IDLE;
                seq_start <= 1'b0;
                done      <= 1'b0;
            end
        end

endmodule
