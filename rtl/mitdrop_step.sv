`timescale 1ns / 1ps

module mitdrop_step #(
    parameter int T_ARM = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  r,
    input  logic [2:0]  group_log2,
    input  logic        det,
    output logic        rst,
    output logic        set,
    output logic        dac_bit,
    output logic        share,
    output logic        swap,
    output logic        clr,
    output logic        conn,
    output logic        run,
    output logic [3:0]  phase,
    output logic [25:0] n1,
    output logic [25:0] n2,
    output logic [25:0] n3,
    output logic [15:0] count,
    output logic        busy,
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
    logic [7:0]  group_last;
    logic [7:0]  group;
    logic [1:0]  repeat_index;
    logic [1:0]  discharge;
    logic [3:0]  tap;
    logic [9:0]  code;
    logic [9:0]  code2, code3;
    logic        seq_start, seq_busy, seq_done, seq_overflow, seq_no_crossing;
    logic        last_repeat;

    // codes of this repeat
    // m2 and m3 carry the repeat index so that four repeats sum to exactly 3r and 2r.
    assign code2 = 10'((12'(r_q) * 12'd3 + 12'(repeat_index)) >> 2);
    assign code3 = 10'((12'(r_q) * 12'd2 + 12'(repeat_index)) >> 2);
    assign code  = discharge == 2'd0 ? r_q : discharge == 2'd1 ? code2 : code3;

    mitdrop_sequencer #(.T_ARM(T_ARM)) sequencer (
        .clk,
        .rst_n,
        .start       (seq_start),
        .code,
        .tap,
        .role        (group[0]),
        .det,
        .rst,
        .set,
        .dac_bit,
        .share,
        .swap,
        .clr,
        .conn,
        .run,
        .phase,
        .count,
        .busy        (seq_busy),
        .done        (seq_done),
        .overflow    (seq_overflow),
        .no_crossing (seq_no_crossing)
    );

    assign last_repeat = discharge == 2'd2 && repeat_index == 2'd3 && group == group_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            r_q          <= '0;
            group_last   <= '0;
            group        <= '0;
            repeat_index <= '0;
            discharge    <= '0;
            tap          <= '0;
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
                    if (start) begin
                        r_q          <= r;
                        group_last   <= 8'((9'd1 << group_log2) - 9'd1);
                        group        <= '0;
                        repeat_index <= '0;
                        discharge    <= '0;
                        tap          <= '0;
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

                WAIT:
                    if (seq_done) begin
                        if (seq_overflow || seq_no_crossing) begin
                            overflow    <= seq_overflow;
                            no_crossing <= seq_no_crossing;
                            done        <= 1'b1;
                            state       <= IDLE;
                        end else begin
                            case (discharge)
                                2'd0:    n1 <= n1 + 26'(count);
                                2'd1:    n2 <= n2 + 26'(count);
                                default: n3 <= n3 + 26'(count);
                            endcase
                            if (last_repeat) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                state <= ISSUE;
                                if (discharge == 2'd2) begin
                                    discharge    <= '0;
                                    tap          <= tap + 4'd1;
                                    repeat_index <= repeat_index + 2'd1;
                                    if (repeat_index == 2'd3) group <= group + 8'd1;
                                end else
                                    discharge <= discharge + 2'd1;
                            end
                        end
                    end

                default: state <= IDLE;
            endcase
        end

    assign busy = state != IDLE;

endmodule
