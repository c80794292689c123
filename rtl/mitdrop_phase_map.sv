`timescale 1ns / 1ps

module mitdrop_phase_map (
    input  logic [3:0] group_log2,
    input  logic [8:0] group,
    input  logic [1:0] repeat_index,
    input  logic [8:0] tap_low,
    input  logic [8:0] tap_span,
    output logic [8:0] tap
);

    logic [8:0]  group_reversed;
    logic [10:0] fraction;
    logic [19:0] product;
    logic [8:0]  offset;

    // repeat 4g + j takes (bitrev(g) + j/4) / 2^i of a clock, fraction in units of 2^-(i+2)
    always_comb
        for (int k = 0; k < 9; k++)
            group_reversed[k] = group[8 - k];

    assign fraction = {group_reversed >> (4'd9 - group_log2), repeat_index};
    assign product  = 20'(fraction) * 20'(tap_span);
    assign offset   = 9'((product + (20'd1 << (group_log2 + 4'd1))) >> (group_log2 + 4'd2));
    assign tap      = tap_low + offset;

endmodule
