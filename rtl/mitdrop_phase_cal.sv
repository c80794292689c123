`timescale 1ns / 1ps

module mitdrop_phase_cal #(
    parameter int SETTLE = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       run_d,
    output logic       run,
    output logic [8:0] phase,
    output logic [8:0] tap_low,
    output logic [8:0] tap_span,
    output logic       failed,
    output logic       busy,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        WAIT,
        PULSE,
        FINISH
    } state_t;

    state_t     state;
    logic [4:0] tick;
    logic [3:0] bit_index;
    logic       second;
    logic [8:0] found, found_next;
    logic [8:0] step_size;
    logic       sample, sample_sync;
    logic       early, passed;

    // sampling flop, then a synchroniser flop
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample      <= 1'b0;
            sample_sync <= 1'b0;
        end else begin
            sample      <= run_d;
            sample_sync <= sample;
        end

    // trial result
    // run rises on the edge that ends WAIT, so sample_sync holds the sample of the first edge
    // after it during PULSE tick 2 and that of the second edge during tick 3.
    assign passed     = second ? !sample_sync : !early;
    assign step_size  = 9'(10'd1 << bit_index);
    assign found_next = passed ? found : found + step_size;

    // binary search for the first tap whose delay passes T, then for the first that passes 2T
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            tick      <= '0;
            bit_index <= '0;
            second    <= 1'b0;
            found     <= '0;
            phase     <= '0;
            run       <= 1'b0;
            early     <= 1'b0;
            tap_low   <= '0;
            tap_span  <= '0;
            failed    <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            tick <= tick + 5'd1;
            case (state)
                IDLE: begin
                    tick <= '0;
                    if (start && !abort) begin
                        state     <= WAIT;
                        bit_index <= 4'd8;
                        second    <= 1'b0;
                        found     <= '0;
                    end
                end

                // the tap moves one clock after run falls, and SETTLE clocks pass before the next pulse,
                // so a glitch that the move leaves on run_d is never sampled.
                WAIT: begin
                    if (tick == 5'd0) phase <= found + step_size - 9'd1;
                    if (tick == 5'(SETTLE - 1)) begin
                        state <= PULSE;
                        tick  <= '0;
                        run   <= 1'b1;
                    end
                end

                PULSE: begin
                    if (tick == 5'd2) early <= sample_sync;
                    if (tick == 5'd3) begin
                        run   <= 1'b0;
                        state <= WAIT;
                        tick  <= '0;
                        if (bit_index != 4'd0) begin
                            found     <= found_next;
                            bit_index <= bit_index - 4'd1;
                        end else if (!second) begin
                            tap_low   <= found_next;
                            second    <= 1'b1;
                            found     <= '0;
                            bit_index <= 4'd8;
                        end else begin
                            tap_span <= found_next - tap_low;
                            failed   <= tap_low == '0 || found_next == 9'd511 || found_next <= tap_low;
                            state    <= FINISH;
                        end
                    end
                end

                default:
                    if (tick == 5'(SETTLE - 1)) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
            endcase

            if (abort) begin
                state <= IDLE;
                run   <= 1'b0;
                done  <= 1'b0;
            end
        end

    assign busy = state != IDLE;

endmodule
