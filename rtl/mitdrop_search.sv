`timescale 1ns / 1ps

module mitdrop_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [11:0] target,
    input  logic        step_done,
    input  logic        step_overflow,
    input  logic        step_no_crossing,
    input  logic [25:0] n1,
    input  logic [25:0] n2,
    input  logic [25:0] n3,
    output logic        step_start,
    output logic [9:0]  trial,
    output logic [9:0]  r,
    output logic        done,
    output logic        error
);

    typedef enum logic [2:0] {
        IDLE,
        STEP,
        WAIT,
        MULTIPLY,
        DECIDE
    } state_t;

    state_t             state;
    logic [9:0]         mask;
    logic [11:0]        target_q;
    logic [11:0]        multiplier;
    logic [3:0]         tick;
    logic signed [39:0] difference2;
    logic signed [39:0] multiplicand;
    logic signed [39:0] product;
    logic               too_small;

    assign trial = r | mask;

    // (N1 - N2) * 4096 against target * (N1 - N3), the product by shift and add
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            mask         <= '0;
            target_q     <= '0;
            multiplier   <= '0;
            tick         <= '0;
            difference2  <= '0;
            multiplicand <= '0;
            product      <= '0;
            too_small    <= 1'b0;
            r            <= '0;
            step_start   <= 1'b0;
            done         <= 1'b0;
            error        <= 1'b0;
        end else begin
            step_start <= 1'b0;
            done       <= 1'b0;
            case (state)
                IDLE:
                    if (start && !abort) begin
                        r          <= '0;
                        mask       <= 10'h200;
                        target_q   <= target;
                        error      <= 1'b0;
                        state      <= STEP;
                    end

                STEP: begin
                    step_start <= 1'b1;
                    state      <= WAIT;
                end

                WAIT:
                    if (step_done) begin
                        difference2  <= 40'(signed'({1'b0, n1})) - 40'(signed'({1'b0, n2}));
                        multiplicand <= 40'(signed'({1'b0, n1})) - 40'(signed'({1'b0, n3}));
                        multiplier   <= target_q;
                        product      <= '0;
                        tick         <= '0;
                        too_small    <= step_no_crossing;
                        if (step_overflow) begin
                            error <= 1'b1;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else if (step_no_crossing)
                            state <= DECIDE;
                        else
                            state <= MULTIPLY;
                    end

                MULTIPLY: begin
                    if (multiplier[0]) product <= product + multiplicand;
                    multiplicand <= multiplicand <<< 1;
                    multiplier   <= multiplier >> 1;
                    tick         <= tick + 4'd1;
                    if (tick == 4'd11) state <= DECIDE;
                end

                default: begin
                    // rho falls as r rises, and a trial with no crossing is too small.
                    if (too_small || (difference2 <<< 12) > product) r <= r | mask;
                    mask <= mask >> 1;
                    if (mask == 10'd1) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else
                        state <= STEP;
                end
            endcase

            if (abort) begin
                state      <= IDLE;
                r          <= '0;
                step_start <= 1'b0;
                done       <= 1'b0;
            end
        end

endmodule
