`timescale 1ns / 1ps

module mitdrop_test (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [9:0] test_code,
    input  logic       seq_busy,
    input  logic       seq_done,
    input  logic       seq_overflow,
    input  logic       seq_no_crossing,
    output logic       seq_start,
    output logic [9:0] code,
    output logic       valid,
    output logic       flag
);

    logic waiting;

    // one discharge after another while enabled
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            waiting   <= 1'b0;
            seq_start <= 1'b0;
            code      <= '0;
            valid     <= 1'b0;
            flag      <= 1'b0;
        end else begin
            seq_start <= 1'b0;
            if (!enable) begin
                waiting <= 1'b0;
                valid   <= 1'b0;
                flag    <= 1'b0;
            end else if (!waiting) begin
                if (!seq_busy) begin
                    code      <= test_code;
                    seq_start <= 1'b1;
                    waiting   <= 1'b1;
                end
            end else if (seq_done) begin
                waiting <= 1'b0;
                valid   <= 1'b1;
                flag    <= seq_overflow || seq_no_crossing;
            end
        end

endmodule
