`timescale 1ns / 1ps

module mitdrop_model_tb;

    localparam real PERIOD = 62.5;
    localparam int LEGS_DELAY = 16;
    localparam int SUPPLY_STEPS = 19;
    localparam real RAMP_V_PER_NS = 0.1e-9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [2:0] sel;
    logic [11:0] target;
    logic       test_en = 1'b0;
    logic [9:0] test_code = '0;
    logic [9:0] r;
    logic       done, error;
    logic [15:0] count;
    logic       rst, set, dac_bit, share, swap, clr, conn, run, det, run_d;
    logic [8:0] phase;
    logic [7:0] leg_en;

    always #(PERIOD / 2) clk = ~clk;

    mitdrop_logic logic_top (.*);

    mitdrop_core_model core (.rst, .set, .dac_bit, .share, .swap, .clr, .conn, .run, .phase, .leg_en,
                             .det, .run_d);

    string params;
    int select, target_value;
    real corner_vdd, temperature;
    bit ramping = 1'b0;

    always #1000 if (ramping) core.vdd += RAMP_V_PER_NS * 1000.0;

    task automatic search(input real supply, output int result, output bit failed, output real ms);
        realtime began;
        core.vdd = supply;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);
        start <= 1'b1;
        began = $realtime;
        @(posedge clk);
        start <= 1'b0;
        @(posedge done);
        result = int'(r);
        failed = error;
        ms = ($realtime - began) * 1e-6;
    endtask

    // crossing time sums of one step with exact times: two groups, both roles, four repeats
    function automatic bit too_small(input int trial, input real supply);
        real sums [3];
        real units;
        int codes [3];
        units = 2.0 ** select;
        sums = '{0.0, 0.0, 0.0};
        for (int group = 0; group < 2; group++)
            for (int j = 0; j < 4; j++) begin
                codes = '{trial, (3 * trial + j) / 4, (2 * trial + j) / 4};
                for (int k = 0; k < 3; k++) begin
                    real time_ns;
                    time_ns = core.discharge_ns(codes[k], group, units, supply);
                    if (time_ns < 0.0) return 1'b1;
                    sums[k] += time_ns;
                end
            end
        return (sums[0] - sums[1]) * 4096.0 > target_value * (sums[0] - sums[2]);
    endfunction

    function automatic int exact_search(input real supply);
        int result = 0;
        for (int b = 9; b >= 0; b--)
            if (too_small(result | (1 << b), supply)) result |= 1 << b;
        return result;
    endfunction

    task automatic terms();
        string names [4] = '{"exact", "exact_ideal_dac", "exact_fixed_node", "exact_ideal"};
        for (int n = 0; n < 4; n++) begin
            core.ideal_dac = n == 1 || n == 3;
            core.fixed_node = n == 2 || n == 3;
            for (int k = 0; k < SUPPLY_STEPS; k++) begin
                real supply;
                supply = 1.62 + 0.02 * k;
                $display("term %s %.2f %0d", names[n], supply, exact_search(supply));
            end
        end
        core.ideal_dac = 1'b0;
        core.fixed_node = 1'b0;
    endtask

    initial begin
        int result;
        bit failed;
        real ms, mean;
        if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params");
        if (!$value$plusargs("select=%d", select)) $fatal(1, "no +select");
        if (!$value$plusargs("target=%d", target_value)) $fatal(1, "no +target");
        if (!$value$plusargs("vdd=%f", corner_vdd)) $fatal(1, "no +vdd");
        if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "no +temperature");
        core.load(params);
        sel = 3'(select);
        target = 12'(target_value);

        $display("t512_ns %.3f", LEGS_DELAY * PERIOD + core.discharge_ns(512, 0, 2.0 ** select, corner_vdd));
        terms();

        for (int k = 0; k < SUPPLY_STEPS; k++) begin
            search(1.62 + 0.02 * k, result, failed, ms);
            $display("search %.2f %0d %0d %.3f", 1.62 + 0.02 * k, result, failed, ms);
        end

        // one search while the supply rises at 0.1 V/s from 1.62 V
        core.vdd = 1.62;
        ramping = 1'b1;
        search(1.62, result, failed, ms);
        mean = 1.62 + 0.05 * ms * 1e-3 * 1.0;
        ramping = 1'b0;
        $display("ramp %0d %.6f %.3f", result, mean, ms);
        $finish;
    end

endmodule
