`timescale 1ns / 1ps

module mitdrop_step_top #(
    parameter int T_ARM = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  r,
    input  logic [2:0]  group_log2,
    input  logic [2:0]  sel,
    input  logic        det,
    output logic        rst,
    output logic        set,
    output logic        dac_bit,
    output logic        share,
    output logic        swap,
    output logic        clr,
    output logic        conn,
    output logic [3:0]  phase,
    output logic [7:0]  leg_en,
    output logic [25:0] n1,
    output logic [25:0] n2,
    output logic [25:0] n3,
    output logic [15:0] count,
    output logic        busy,
    output logic        done,
    output logic        overflow,
    output logic        no_crossing
);

    logic run;

    mitdrop_step #(.T_ARM(T_ARM)) step (.*);

    mitdrop_select select (.sel, .run, .leg_en);

endmodule
