`timescale 1ns / 1ps

module mitdrop_sequencer #(
    parameter int T_ARM = 64,
    parameter int RUN_DELAY = 16,
    parameter int MIN_RUN = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [9:0]  code,
    input  logic [8:0]  tap,
    input  logic        role,
    input  logic [2:0]  sel,
    input  logic        det,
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
    output logic [15:0] count,
    output logic        busy,
    output logic        done,
    output logic        overflow,
    output logic        no_crossing
);

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        GAP,
        CONVERT,
        DISCHARGE,
        RELEASE
    } state_t;

    localparam logic [15:0] COUNT_MAX = 16'hffff;

    state_t      state, next_state;
    logic [7:0]  tick, next_tick;
    logic [9:0]  code_q;
    logic [2:0]  sel_q;
    logic [7:0]  legs;
    logic        det_meta, det_sync;
    logic        seen;
    logic        saturated, falling, unarmed, finish;

    // det synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            det_meta <= 1'b0;
            det_sync <= 1'b0;
        end else begin
            det_meta <= det;
            det_sync <= det_meta;
        end

    // end of discharge
    assign saturated = count == COUNT_MAX;
    assign falling   = seen && !det_sync;
    assign unarmed   = !seen && !det_sync && count == 16'(T_ARM - 1);
    assign finish    = state == DISCHARGE && !abort && (saturated || falling || unarmed);

    // state sequence
    always_comb begin
        next_state = state;
        next_tick  = tick + 8'd1;
        case (state)
            IDLE: begin
                next_tick = '0;
                if (start) next_state = CLEAR;
            end
            CLEAR:
                if (tick == 8'd15) begin
                    next_state = GAP;
                    next_tick  = '0;
                end
            GAP: begin
                next_state = CONVERT;
                next_tick  = '0;
            end
            CONVERT:
                if (tick == 8'd159) begin
                    next_state = DISCHARGE;
                    next_tick  = '0;
                end
            DISCHARGE: begin
                next_tick = '0;
                if (finish) next_state = RELEASE;
            end
            default: begin
                next_state = IDLE;
                next_tick  = '0;
            end
        endcase

        // an abort opens set, share and conn for one clock before rst and clr close.
        if (abort) begin
            next_state = IDLE;
            next_tick  = '0;
            if (state == CONVERT || state == DISCHARGE) next_state = RELEASE;
        end
    end

    mitdrop_select select (.sel(sel_q), .enable(next_state == DISCHARGE), .leg_en(legs));

    // registered core drive
    // bit is moved only in slot 15 of a bit, or in IDLE, while set and share are both low.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= IDLE;
            tick    <= '0;
            code_q  <= '0;
            sel_q   <= '0;
            phase   <= '0;
            swap    <= 1'b0;
            rst     <= 1'b1;
            clr     <= 1'b1;
            set     <= 1'b0;
            share   <= 1'b0;
            dac_bit <= 1'b0;
            conn    <= 1'b0;
            run     <= 1'b0;
            leg_en  <= '0;
        end else begin
            state <= next_state;
            tick  <= next_tick;
            // swap moves only here, where rst stays high into CLEAR
            if (state == IDLE && start && !abort) begin
                code_q <= code;
                sel_q  <= sel;
                phase  <= tap;
                swap   <= role;
            end
            rst     <= next_state == IDLE || next_state == CLEAR;
            clr     <= next_state == IDLE || next_state == CLEAR || next_state == GAP
                       || (next_state == CONVERT && next_tick != 8'd159)
                       || (next_state == RELEASE && state == CONVERT);
            set     <= next_state == CONVERT && next_tick[3:0] < 4'd7;
            share   <= next_state == CONVERT && next_tick[3:0] >= 4'd8 && next_tick[3:0] < 4'd15;
            conn    <= next_state == DISCHARGE;
            leg_en  <= legs;
            // the legs wait until the detector has followed the node's step at conn
            run     <= state == DISCHARGE && next_state == DISCHARGE && count >= 16'(RUN_DELAY - 1);
            if (next_state == GAP)
                dac_bit <= code_q[0];
            else if (next_state == CONVERT && next_tick[3:0] == 4'd15)
                dac_bit <= next_tick[7:4] == 4'd9 ? 1'b0 : code_q[next_tick[7:4] + 4'd1];
            else if (next_state == IDLE || next_state == CLEAR)
                dac_bit <= 1'b0;
        end

    // counter and flags
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count       <= '0;
            seen        <= 1'b0;
            done        <= 1'b0;
            overflow    <= 1'b0;
            no_crossing <= 1'b0;
        end else begin
            done <= finish;
            if (state == IDLE && start) begin
                overflow    <= 1'b0;
                no_crossing <= 1'b0;
            end
            if (state == CONVERT && next_state == DISCHARGE) begin
                count <= '0;
                seen  <= 1'b0;
            end else if (state == DISCHARGE && !abort) begin
                if (saturated)
                    overflow <= 1'b1;
                else if (!falling) begin
                    count <= count + 16'd1;
                    seen  <= seen || det_sync;
                    if (unarmed) no_crossing <= 1'b1;
                end
                // a node that the legs' start takes straight below the threshold gives no
                // count of the stack, so its trial counts as r too small
                else if (count < 16'(RUN_DELAY + MIN_RUN))
                    no_crossing <= 1'b1;
            end
        end

    assign busy = state != IDLE;

endmodule
