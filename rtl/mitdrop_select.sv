`timescale 1ns / 1ps

module mitdrop_select (
    input  logic [2:0] sel,
    input  logic       enable,
    output logic [7:0] leg_en
);

    always_comb
        for (int k = 0; k < 8; k++)
            leg_en[k] = enable && 3'(k) <= sel;

endmodule
