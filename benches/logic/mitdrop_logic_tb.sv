`timescale 1ns / 1ps

module mitdrop_logic_tb;

    import mitdrop_bench_pkg::*;

    localparam real PERIOD       = 62.5;
    localparam int  T_ARM        = 64;
    localparam int  RUN_DELAY    = 16;
    localparam int  COUNT_MAX    = 65535;
    localparam int  TARGET_COUNT = 2 ** 16;
    localparam int  N1_MIN       = 256;
    localparam int  UNIT_N1_MIN  = 1000;
    localparam int  SETTLE       = 16;
    localparam int  CAL_CLOCKS   = 18 * (SETTLE + 4) + SETTLE + 4;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    bit   quick;

    always #(PERIOD / 2) clk = ~clk;

    // each design runs on its own gated clock, so that the idle ones cost nothing
    bit   logic_on = 0, narrow_on = 0, step_on = 0, unit_on = 0;
    logic clk_logic, clk_narrow, clk_step, clk_unit;
    assign clk_logic  = clk && logic_on;
    assign clk_narrow = clk && narrow_on;
    assign clk_step   = clk && step_on;
    assign clk_unit   = clk && unit_on;

    int failures = 0;
    int reports = 0;

    task automatic fail(input string message);
        failures++;
        reports++;
        if (reports <= 40) $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // the logic with its core
    logic        start = 1'b0, test_en = 1'b0;
    logic [2:0]  sel = 3'd7;
    logic [11:0] target = 12'd737;
    logic [9:0]  test_code = '0;
    logic        det, run_d;
    logic [9:0]  r;
    logic        done, error;
    logic [15:0] count;
    logic        rst, set, dac_bit, share, swap, clr, conn, run;
    logic [8:0]  phase;
    logic [7:0]  leg_en;

    mitdrop_logic #(.TARGET_COUNT(TARGET_COUNT), .SETTLE(SETTLE)) dut (
        .clk (clk_logic),
        .rst_n,
        .start,
        .sel,
        .target,
        .test_en,
        .test_code,
        .det,
        .run_d,
        .r,
        .done,
        .error,
        .count,
        .rst,
        .set,
        .dac_bit,
        .share,
        .swap,
        .clr,
        .conn,
        .run,
        .phase,
        .leg_en
    );

    mitdrop_core_model core (.rst, .set, .dac_bit, .share, .swap, .clr, .conn, .run, .phase, .leg_en, .det, .run_d);

    mitdrop_drive_monitor #(.NAME("logic"), .T_ARM(T_ARM), .RUN_DELAY(RUN_DELAY)) monitor (
        .clk         (clk_logic),
        .rst_n,
        .rst,
        .set,
        .dac_bit,
        .share,
        .swap,
        .clr,
        .conn,
        .run,
        .phase,
        .leg_en,
        .det,
        .run_d,
        .count       (dut.sequencer.count),
        .overflow    (dut.sequencer.overflow),
        .no_crossing (dut.sequencer.no_crossing),
        .finished    (dut.sequencer.done),
        .calibrating (dut.cal_busy)
    );

    // the logic with the range remedy
    logic        narrow_start = 1'b0, narrow_test_en = 1'b0;
    logic        narrow_det, narrow_run_d;
    logic [9:0]  narrow_r;
    logic        narrow_done, narrow_error;
    logic [15:0] narrow_count;
    logic        narrow_rst, narrow_set, narrow_bit, narrow_share, narrow_swap, narrow_clr, narrow_conn;
    logic        narrow_run;
    logic [8:0]  narrow_phase;
    logic [7:0]  narrow_legs;

    mitdrop_logic #(.TARGET_COUNT(TARGET_COUNT), .N1_MIN(N1_MIN), .SETTLE(SETTLE)) narrow (
        .clk       (clk_narrow),
        .rst_n,
        .start     (narrow_start),
        .sel,
        .target,
        .test_en   (narrow_test_en),
        .test_code,
        .det       (narrow_det),
        .run_d     (narrow_run_d),
        .r         (narrow_r),
        .done      (narrow_done),
        .error     (narrow_error),
        .count     (narrow_count),
        .rst       (narrow_rst),
        .set       (narrow_set),
        .dac_bit   (narrow_bit),
        .share     (narrow_share),
        .swap      (narrow_swap),
        .clr       (narrow_clr),
        .conn      (narrow_conn),
        .run       (narrow_run),
        .phase     (narrow_phase),
        .leg_en    (narrow_legs)
    );

    mitdrop_core_model narrow_core (
        .rst     (narrow_rst),
        .set     (narrow_set),
        .dac_bit (narrow_bit),
        .share   (narrow_share),
        .swap    (narrow_swap),
        .clr     (narrow_clr),
        .conn    (narrow_conn),
        .run     (narrow_run),
        .phase   (narrow_phase),
        .leg_en  (narrow_legs),
        .det     (narrow_det),
        .run_d   (narrow_run_d)
    );

    mitdrop_drive_monitor #(.NAME("narrow"), .T_ARM(T_ARM), .RUN_DELAY(RUN_DELAY)) narrow_monitor (
        .clk         (clk_narrow),
        .rst_n,
        .rst         (narrow_rst),
        .set         (narrow_set),
        .dac_bit     (narrow_bit),
        .share       (narrow_share),
        .swap        (narrow_swap),
        .clr         (narrow_clr),
        .conn        (narrow_conn),
        .run         (narrow_run),
        .phase       (narrow_phase),
        .leg_en      (narrow_legs),
        .det         (narrow_det),
        .run_d       (narrow_run_d),
        .count       (narrow.sequencer.count),
        .overflow    (narrow.sequencer.overflow),
        .no_crossing (narrow.sequencer.no_crossing),
        .finished    (narrow.sequencer.done),
        .calibrating (narrow.cal_busy)
    );

    // the step top of the whole-circuit step bench
    logic        step_start = 1'b0;
    logic [9:0]  step_r = '0;
    logic [3:0]  step_groups = '0;
    logic        step_det, step_run_d;
    logic        step_rst, step_set, step_bit, step_share, step_swap, step_clr, step_conn, step_run;
    logic [8:0]  step_phase;
    logic [7:0]  step_legs;
    logic [25:0] step_n1, step_n2, step_n3;
    logic [15:0] step_count;
    logic        step_busy, step_done, step_overflow, step_no_crossing, step_cal_failed;

    mitdrop_step_top #(.SETTLE(SETTLE)) step_top (
        .clk                (clk_step),
        .rst_n,
        .start              (step_start),
        .r                  (step_r),
        .group_log2         (step_groups),
        .sel,
        .det                (step_det),
        .run_d              (step_run_d),
        .rst                (step_rst),
        .set                (step_set),
        .dac_bit            (step_bit),
        .share              (step_share),
        .swap               (step_swap),
        .clr                (step_clr),
        .conn               (step_conn),
        .run                (step_run),
        .phase              (step_phase),
        .leg_en             (step_legs),
        .n1                 (step_n1),
        .n2                 (step_n2),
        .n3                 (step_n3),
        .count              (step_count),
        .busy               (step_busy),
        .done               (step_done),
        .overflow           (step_overflow),
        .no_crossing        (step_no_crossing),
        .calibration_failed (step_cal_failed)
    );

    mitdrop_core_model step_core (
        .rst     (step_rst),
        .set     (step_set),
        .dac_bit (step_bit),
        .share   (step_share),
        .swap    (step_swap),
        .clr     (step_clr),
        .conn    (step_conn),
        .run     (step_run),
        .phase   (step_phase),
        .leg_en  (step_legs),
        .det     (step_det),
        .run_d   (step_run_d)
    );

    mitdrop_drive_monitor #(.NAME("step top"), .T_ARM(T_ARM), .RUN_DELAY(RUN_DELAY)) step_monitor (
        .clk         (clk_step),
        .rst_n,
        .rst         (step_rst),
        .set         (step_set),
        .dac_bit     (step_bit),
        .share       (step_share),
        .swap        (step_swap),
        .clr         (step_clr),
        .conn        (step_conn),
        .run         (step_run),
        .phase       (step_phase),
        .leg_en      (step_legs),
        .det         (step_det),
        .run_d       (step_run_d),
        .count       (step_count),
        .overflow    (step_top.sequencer.overflow),
        .no_crossing (step_top.sequencer.no_crossing),
        .finished    (step_top.sequencer.done),
        .calibrating (step_top.cal_busy)
    );

    // units: step and search with the bench in place of their neighbours, the phase map and the decode
    mitdrop_step_harness step_unit (.clk(clk_unit), .rst_n);
    mitdrop_step_harness #(.N1_MIN(UNIT_N1_MIN)) narrow_unit (.clk(clk_unit), .rst_n);
    mitdrop_search_harness search_unit (.clk(clk_unit), .rst_n);

    logic [3:0] map_log2 = '0;
    logic [8:0] map_group = '0;
    logic [1:0] map_repeat = '0;
    logic [8:0] map_low = '0, map_span = '0, map_tap;
    mitdrop_phase_map phase_unit (
        .group_log2   (map_log2),
        .group        (map_group),
        .repeat_index (map_repeat),
        .tap_low      (map_low),
        .tap_span     (map_span),
        .tap          (map_tap)
    );

    logic [7:0] leg_decode;
    mitdrop_select decode (.sel, .enable(1'b1), .leg_en(leg_decode));

    // unknown outputs, from the first reset on
    localparam int OUTPUT_BITS = 2 * 53 + 101;
    logic [OUTPUT_BITS-1:0] unknown_mask = '0;
    bit checking_known = 0;

    wire [OUTPUT_BITS-1:0] all_outputs = {r, done, error, count, rst, set, dac_bit, share, swap, clr, conn, run,
        phase, leg_en, narrow_r, narrow_done, narrow_error, narrow_count, narrow_rst, narrow_set, narrow_bit,
        narrow_share, narrow_swap, narrow_clr, narrow_conn, narrow_run, narrow_phase, narrow_legs, step_rst,
        step_set, step_bit, step_share, step_swap, step_clr, step_conn, step_run, step_phase, step_legs, step_n1,
        step_n2, step_n3, step_count, step_busy, step_done, step_overflow, step_no_crossing, step_cal_failed};

    task automatic check_known(input string where);
        if ($isunknown(all_outputs)) begin
            for (int b = 0; b < OUTPUT_BITS; b++)
                if (all_outputs[b] !== 1'b0 && all_outputs[b] !== 1'b1) unknown_mask[b] = 1'b1;
            $display("unknown output bits %s: %b", where, all_outputs);
        end
    endtask

    // outputs settle within a time step, so a change is checked 1 ns later
    always @(all_outputs)
        if (checking_known && $isunknown(all_outputs)) begin
            #1;
            check_known("");
        end

    // the reset state of every design
    task automatic check_safe(input string where);
        if (conn !== 1'b0 || set !== 1'b0 || share !== 1'b0 || rst !== 1'b1 || clr !== 1'b1 || run !== 1'b0
            || swap !== 1'b0 || leg_en !== 8'h00 || done !== 1'b0 || error !== 1'b0 || count !== '0 || r !== '0)
            fail($sformatf("%s: logic pins not in the reset state", where));
        if (narrow_conn !== 1'b0 || narrow_run !== 1'b0 || narrow_rst !== 1'b1 || narrow_clr !== 1'b1
            || narrow_legs !== 8'h00 || narrow_done !== 1'b0)
            fail($sformatf("%s: second logic not in the reset state", where));
        if (step_conn !== 1'b0 || step_run !== 1'b0 || step_rst !== 1'b1 || step_clr !== 1'b1
            || step_legs !== 8'h00 || step_busy !== 1'b0 || step_done !== 1'b0 || step_n1 !== '0)
            fail($sformatf("%s: step top not in the reset state", where));
    endtask

    // cores: defaults at a temperature, a supply, a linear tap table and a discharge scale
    task automatic setup_core(input int which, input real supply, input real celsius, input real insertion_ns,
                              input real tap_ns, input real scale);
        case (which)
            0: begin
                core.temperature = celsius;
                core.defaults();
                core.vdd = supply;
                core.set_taps(insertion_ns, tap_ns);
                core.time_scale = scale;
            end
            1: begin
                narrow_core.temperature = celsius;
                narrow_core.defaults();
                narrow_core.vdd = supply;
                narrow_core.set_taps(insertion_ns, tap_ns);
                narrow_core.time_scale = scale;
            end
            default: begin
                step_core.temperature = celsius;
                step_core.defaults();
                step_core.vdd = supply;
                step_core.set_taps(insertion_ns, tap_ns);
                step_core.time_scale = scale;
            end
        endcase
    endtask

    // tap tables: slow (61 taps a clock), middle (100) and fast (290)
    real table_insertion[3] = '{10.0, 10.0, 20.0};
    real table_tap[3]       = '{62.5 / 61.3, 62.5 / 100.3, 62.5 / 290.4};

    function automatic int table_low(input int k);
        return first_tap_past(table_insertion[k], table_tap[k], PERIOD);
    endfunction

    function automatic int table_span(input int k);
        return first_tap_past(table_insertion[k], table_tap[k], 2.0 * PERIOD) - table_low(k);
    endfunction

    // waits, with a limit in clocks
    bit waited;
    // icarus replaces macro arguments inside strings too, hence the odd argument names
    `define WAIT_LEVEL(signal_, value_, limit_, text_) \
        begin \
            waited = 0; \
            fork \
                begin \
                    wait (signal_ === value_); \
                    waited = 1; \
                end \
                repeat (limit_) @(negedge clk); \
            join_any \
            disable fork; \
            if (!waited) fail($sformatf("%s not within %0d clocks", text_, limit_)); \
        end

    `define PULSE(pin_) \
        begin \
            @(negedge clk); \
            pin_ = 1'b1; \
            @(negedge clk); \
            pin_ = 1'b0; \
        end

    // the search the model's own crossing times lead to, both roles and the four repeats of a group
    function automatic bit exact_too_small(input int trial, input int legs, input int target_value);
        real d2, d3, t1, t2, t3;
        bit  below;
        d2 = 0.0;
        d3 = 0.0;
        below = 0;
        for (int role = 0; role < 2; role++) begin
            t1 = core.discharge_ns(trial, role, real'(units(legs)), core.vdd);
            if (t1 < 0.0) below = 1;
            for (int j = 0; j < 4; j++) begin
                t2 = core.discharge_ns((3 * trial + j) / 4, role, real'(units(legs)), core.vdd);
                t3 = core.discharge_ns((2 * trial + j) / 4, role, real'(units(legs)), core.vdd);
                if (t2 < 0.0 || t3 < 0.0) below = 1;
                d2 += t1 - t2;
                d3 += t1 - t3;
            end
        end
        return below || d2 * 4096.0 > target_value * d3;
    endfunction

    function automatic int predicted_r(input int legs, input int target_value);
        int value = 0;
        for (int b = 9; b >= 0; b--)
            if (exact_too_small(value | (1 << b), legs, target_value)) value |= 1 << b;
        return value;
    endfunction

    // every step of a search on the first logic, and each decision
    bit     watching = 0;
    int     steps_checked = 0;
    int     step_first = 0;
    int     groups_log[10];
    int     trials_log[10];
    int     lengths_log[10];
    bit     no_crossing_trials[10];

    always @(posedge dut.step_start) if (watching) step_first = monitor.discharges;

    always @(posedge dut.step_done) if (watching) begin
        int     trial_value, mask_value, expected_after, groups;
        longint sum1, sum2, sum3;
        bit     keep;
        #1;
        trial_value = dut.trial;
        mask_value  = dut.search.mask;
        sum1 = dut.n1;
        sum2 = dut.n2;
        sum3 = dut.n3;
        monitor.check_step($sformatf("trial %0d", trial_value), step_first, trial_value, 1, 1'b1, TARGET_COUNT, 0,
                           sel, dut.tap_low, dut.tap_span, sum1, sum2, sum3, dut.step_overflow,
                           dut.step_no_crossing, groups);
        if (steps_checked < 10) begin
            groups_log[steps_checked]         = groups;
            trials_log[steps_checked]         = trial_value;
            lengths_log[steps_checked]        = monitor.discharges - step_first;
            no_crossing_trials[steps_checked] = dut.step_no_crossing;
        end
        steps_checked++;
        keep = dut.step_no_crossing || (sum1 - sum2) * 4096 > longint'(target) * (sum1 - sum3);
        expected_after = keep ? trial_value : trial_value & ~mask_value;
        if (!dut.step_overflow) begin
            @(posedge dut.step_start or posedge dut.search_done);
            #1;
            if (dut.r != expected_after)
                fail($sformatf("trial %0d: sums %0d %0d %0d at target %0d give r = %0d, not %0d", trial_value,
                               sum1, sum2, sum3, target, dut.r, expected_after));
        end
    end

    task automatic full_search(input string label, input int sel_value, input int target_value,
                               input int tolerance);
        int expected;
        @(negedge clk);
        sel    = 3'(sel_value);
        target = 12'(target_value);
        steps_checked = 0;
        watching = 1;
        `PULSE(start);
        `WAIT_LEVEL(done, 1'b1, 40_000_000, {label, " search done"});
        watching = 0;
        @(negedge clk);
        if (error !== 1'b0) fail({label, ": search ended with error"});
        if (steps_checked != 10) fail($sformatf("%s: %0d steps", label, steps_checked));
        expected = predicted_r(thermometer(sel_value), target_value);
        $display("%s: r = %0d, the model predicts %0d (tolerance %0d), groups %0d to %0d", label, r, expected,
                 tolerance, groups_log[0], groups_log[9]);
        if (r > expected + tolerance || r + tolerance < expected)
            fail($sformatf("%s: r = %0d against %0d from the model", label, r, expected));
    endtask

    // calibration on entering test mode
    task automatic calibrate_in_test(input int line, input string label);
        setup_core(0, 1.8, 27.0, table_insertion[line], table_tap[line], 1.0);
        @(negedge clk);
        test_code = 10'd600;
        test_en   = 1'b1;
        `WAIT_LEVEL(dut.cal_busy, 1'b1, 10, {label, ": calibration start"});
        `WAIT_LEVEL(dut.cal_busy, 1'b0, CAL_CLOCKS + 10, {label, ": calibration end"});
        @(negedge clk);
        if (dut.tap_low != table_low(line) || dut.tap_span != table_span(line) || dut.cal_failed)
            fail($sformatf("%s: taps %0d + %0d (failed %b), %0d + %0d expected", label, dut.tap_low,
                           dut.tap_span, dut.cal_failed, table_low(line), table_span(line)));
        if (monitor.cal_last_trials != 18 || monitor.cal_last_clocks > CAL_CLOCKS)
            fail($sformatf("%s: %0d trials in %0d clocks", label, monitor.cal_last_trials,
                           monitor.cal_last_clocks));
        $display("%s: taps %0d + %0d a clock, %0d clocks", label, dut.tap_low, dut.tap_span,
                 monitor.cal_last_clocks);
        @(negedge clk);
        test_en = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    // a test discharge, read at the pins once it ends
    task automatic test_discharge(input int code_value, input string label, output int value, output bit flag);
        int logged;
        logged = monitor.discharges;
        test_code = 10'(code_value);
        // the discharge under way may still carry the old code
        wait (monitor.discharges >= logged + 2);
        @(negedge clk);
        value = count;
        flag  = error;
        if (done !== 1'b1) fail({label, ": done low in test mode"});
        if (monitor.code_log[monitor.discharges - 1] != code_value || monitor.role_log[monitor.discharges - 1]
            || monitor.legs_log[monitor.discharges - 1] != thermometer(sel)
            || monitor.phase_log[monitor.discharges - 1] != dut.tap_low)
            fail($sformatf("%s: code %0d, role %0d, legs %b, tap %0d", label, monitor.code_log[monitor.discharges - 1],
                           monitor.role_log[monitor.discharges - 1], monitor.legs_log[monitor.discharges - 1],
                           monitor.phase_log[monitor.discharges - 1]));
        if (value != monitor.count_log[monitor.discharges - 1])
            fail($sformatf("%s: count %0d at the pins, %0d counted", label, value,
                           monitor.count_log[monitor.discharges - 1]));
        if (flag != (monitor.overflow_log[monitor.discharges - 1] || monitor.no_crossing_log[monitor.discharges - 1]))
            fail($sformatf("%s: error %b at the pins", label, flag));
    endtask

    // phase map: every i and every tap count, with the histogram of a whole step
    task automatic sweep_phase_map();
        int spans[$];
        int histogram[512];
        int repeats, used, tap_value, low, lowest, highest, previous, gap_low, gap_high, gap;
        if (quick) spans = '{61, 64, 100, 128, 200, 290};
        else for (int span = 61; span <= 290; span++) spans.push_back(span);
        low = 150;
        foreach (spans[s])
            for (int log2 = 0; log2 <= 9; log2++) begin
                repeats = 4 << log2;
                for (int k = 0; k < spans[s]; k++) histogram[k] = 0;
                map_log2 = 4'(log2);
                map_low  = 9'(low);
                map_span = 9'(spans[s]);
                for (int q = 0; q < repeats; q++) begin
                    map_group  = 9'(q / 4);
                    map_repeat = 2'(q % 4);
                    #1;
                    tap_value = map_tap;
                    if (tap_value != expected_tap(q, log2, low, spans[s]))
                        fail($sformatf("phase map i = %0d, %0d taps, repeat %0d: tap %0d, %0d expected", log2,
                                       spans[s], q, tap_value, expected_tap(q, log2, low, spans[s])));
                    if (tap_value < low || tap_value > low + spans[s])
                        fail($sformatf("phase map i = %0d, %0d taps: tap %0d outside a clock", log2, spans[s],
                                       tap_value));
                    else
                        histogram[(tap_value - low) % spans[s]]++;
                end

                // the phases of a step spread over one clock
                if (repeats >= spans[s]) begin
                    lowest = 1 << 30;
                    highest = 0;
                    for (int k = 0; k < spans[s]; k++) begin
                        if (histogram[k] < lowest) lowest = histogram[k];
                        if (histogram[k] > highest) highest = histogram[k];
                    end
                    if (lowest < repeats / spans[s] || highest > (repeats + spans[s] - 1) / spans[s])
                        fail($sformatf("phase histogram i = %0d, %0d taps: %0d to %0d a tap", log2, spans[s],
                                       lowest, highest));
                end else begin
                    used = 0;
                    previous = -1;
                    gap_low = 1 << 30;
                    gap_high = 0;
                    for (int k = 0; k < spans[s]; k++)
                        if (histogram[k] > 0) begin
                            used++;
                            if (histogram[k] > 1) fail($sformatf("phase histogram i = %0d, %0d taps: tap %0d twice",
                                                                 log2, spans[s], k));
                            if (previous >= 0) begin
                                gap = k - previous;
                                if (gap < gap_low) gap_low = gap;
                                if (gap > gap_high) gap_high = gap;
                            end
                            previous = k;
                        end
                    if (used != repeats || gap_low < spans[s] / repeats || gap_high > (spans[s] + repeats - 1) / repeats)
                        fail($sformatf("phase histogram i = %0d, %0d taps: %0d taps used, gaps %0d to %0d", log2,
                                       spans[s], used, gap_low, gap_high));
                end
            end
    endtask

    // step unit: codes, order, roles, taps and sums
    task automatic unit_steps();
        bit finished;
        int r_values[$];
        int first_counts[$];

        unit_on = 1;
        step_unit.first_count = 700;
        step_unit.count_base  = 300;

        // code sums for every r, one group
        for (int value = 0; value < 1024; value++)
            if (!quick || value < 8 || value > 1015 || (value >= 510 && value < 514) || value % 97 == 0)
                r_values.push_back(value);
        foreach (r_values[k]) begin
            step_unit.run(r_values[k], 0, 1'b0, 3, table_low(1), table_span(1), finished);
            if (!finished) fail($sformatf("step unit r = %0d did not finish", r_values[k]));
            step_unit.check($sformatf("unit r = %0d", r_values[k]), r_values[k], 0, 1'b0, 3, table_low(1),
                            table_span(1));
        end

        // every group count with the slow, middle and fast tap tables
        for (int line = 0; line < 3; line++)
            for (int log2 = 1; log2 <= (quick ? 3 : 9); log2++) begin
                step_unit.run(337, log2, 1'b0, 3, table_low(line), table_span(line), finished);
                if (!finished) fail($sformatf("step unit i = %0d did not finish", log2));
                step_unit.check($sformatf("unit i = %0d, %0d taps", log2, table_span(line)), 337, log2, 1'b0, 3,
                                table_low(line), table_span(line));
            end

        // groups chosen from the first n1, at the default target count of 2^17
        first_counts = '{65535, 16384, 16383, 8000, 4096, 4095, 2048, 1000, 512, 300, 256, 255, 64, 20};
        if (quick) first_counts = '{40000, 16384, 16383, 2100};
        foreach (first_counts[k]) begin
            step_unit.first_count = first_counts[k];
            step_unit.run(402, 0, 1'b1, 3, table_low(1), table_span(1), finished);
            if (!finished) fail($sformatf("step unit with a first n1 of %0d did not finish", first_counts[k]));
            step_unit.check($sformatf("unit first n1 %0d", first_counts[k]), 402, 0, 1'b1, 3, table_low(1),
                            table_span(1));
            if (step_unit.step.groups_log2 != expected_groups(first_counts[k], 2 ** 17))
                fail($sformatf("first n1 %0d: %0d groups", first_counts[k], 1 << step_unit.step.groups_log2));
        end
        step_unit.first_count = 700;

        // a step ended by an overflow or by a start below the threshold
        step_unit.overflow_at = 7;
        step_unit.run(402, 2, 1'b0, 3, table_low(1), table_span(1), finished);
        step_unit.check("unit overflow", 402, 2, 1'b0, 3, table_low(1), table_span(1));
        step_unit.overflow_at = -1;
        for (int k = 0; k < 3; k++) begin
            step_unit.no_crossing_at = k == 0 ? 0 : k == 1 ? 2 : 5;
            step_unit.run(402, 1, 1'b1, 3, table_low(1), table_span(1), finished);
            step_unit.check($sformatf("unit no crossing at %0d", step_unit.no_crossing_at), 402, 1, 1'b1, 3,
                            table_low(1), table_span(1));
        end
        step_unit.no_crossing_at = -1;

        // range remedy: short first n1 narrows the stack, once, never below select 0
        narrow_unit.count_base = 300;
        for (int k = 0; k < 5; k++) begin
            int sel_value, first_value;
            case (k)
                0: begin sel_value = 5; first_value = 100; end
                1: begin sel_value = 2; first_value = 60; end
                2: begin sel_value = 0; first_value = 60; end
                3: begin sel_value = 6; first_value = 1000; end
                default: begin sel_value = 7; first_value = 999; end
            endcase
            narrow_unit.first_count = first_value;
            narrow_unit.run(388, 0, 1'b1, sel_value, table_low(1), table_span(1), finished);
            if (!finished) fail($sformatf("narrowed step, select %0d, did not finish", sel_value));
            narrow_unit.check($sformatf("unit narrowed, sel %0d, first n1 %0d", sel_value, first_value), 388, 0,
                              1'b1, sel_value, table_low(1), table_span(1));
            if (narrow_unit.step.sel_effective != (first_value < UNIT_N1_MIN && sel_value > 0
                    ? sel_value - expected_shift(first_value, UNIT_N1_MIN, sel_value) : sel_value))
                fail($sformatf("select %0d, first n1 %0d: effective select %0d", sel_value, first_value,
                               narrow_unit.step.sel_effective));
        end
        unit_on = 0;
    endtask

    // search unit: decisions, ties, overflow and trials with no crossing
    task automatic unit_searches();
        bit finished;
        int expected;
        unit_on = 1;
        for (int k = 0; k < 6; k++) begin
            int target_value;
            search_unit.no_crossing_below = 0;
            search_unit.overflow_trial    = -1;
            search_unit.tie_trial         = -1;
            case (k)
                0: target_value = 737;
                1: target_value = 1000;
                2: begin target_value = 600; search_unit.tie_trial = 768; end
                3: begin target_value = 1228; search_unit.no_crossing_below = 300; end
                4: begin target_value = 737; search_unit.overflow_trial = 384; end
                default: target_value = 4095;
            endcase
            expected = search_unit.expected_r(target_value);
            search_unit.run(target_value, finished);
            if (!finished) fail($sformatf("search unit case %0d did not finish", k));
            if (expected < 0) begin
                if (!search_unit.error || search_unit.trial_log[search_unit.trials - 1] != search_unit.overflow_trial)
                    fail($sformatf("search unit case %0d: no error after an overflow", k));
            end else if (search_unit.r != expected || search_unit.error || search_unit.trials != 10)
                fail($sformatf("search unit case %0d: r = %0d after %0d trials, %0d expected", k, search_unit.r,
                               search_unit.trials, expected));
        end
        unit_on = 0;
    endtask

    initial begin
        int  value, discharges_before, first_index;
        bit  flag, finished;

        quick = $test$plusargs("quick");
        #1;
        setup_core(0, 1.8, 27.0, table_insertion[1], table_tap[1], 1.0);
        setup_core(1, 1.98, 70.0, table_insertion[1], table_tap[1], 1.0);
        setup_core(2, 1.98, 70.0, table_insertion[1], table_tap[1], 1.0);

        // reset
        #1 rst_n = 1'b0;
        checking_known = 1;
        #1 check_known("during reset");
        check_safe("during reset");
        repeat (3) @(negedge clk);
        check_known("at the end of reset");
        logic_on  = 1;
        narrow_on = 1;
        step_on   = 1;
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check_known("after reset");
        end
        check_safe("after reset");
        narrow_on = 0;
        step_on   = 0;

        // stack select
        for (int s = 0; s < 8; s++) begin
            sel = 3'(s);
            #1;
            if (leg_decode !== 8'(thermometer(s)) || units(leg_decode) != 1 << s)
                fail($sformatf("sel = %0d: leg_en %b, %0d units", s, leg_decode, units(leg_decode)));
            if (leg_en !== 8'h00) fail($sformatf("sel = %0d: legs %b while idle", s, leg_en));
        end

        sweep_phase_map();
        unit_steps();
        unit_searches();

        // calibration with a slow, a middle and a fast tap table
        calibrate_in_test(0, "slow taps");
        calibrate_in_test(2, "fast taps");
        calibrate_in_test(1, "middle taps");

        // a line too short for two clocks, and one whose insertion delay passes a clock
        for (int k = 0; k < 2; k++) begin
            setup_core(0, 1.8, 27.0, k == 0 ? 5.0 : 70.0, k == 0 ? 0.1 : 0.6, 1.0);
            discharges_before = monitor.discharges;
            `PULSE(start);
            `WAIT_LEVEL(done, 1'b1, CAL_CLOCKS + 20, "search after a failed calibration");
            if (error !== 1'b1 || !dut.cal_failed || monitor.discharges != discharges_before)
                fail($sformatf("line %0d: error %b, calibration failed %b, %0d discharges", k, error,
                               dut.cal_failed, monitor.discharges - discharges_before));
        end

        // test mode, hot and fast
        setup_core(0, 1.98, 70.0, table_insertion[1], table_tap[1], 1.0);
        sel = 3'd7;
        @(negedge clk);
        test_code = 10'd600;
        test_en = 1'b1;
        `WAIT_LEVEL(done, 1'b1, CAL_CLOCKS + 600, "first test result");
        test_discharge(600, "test code 600", value, flag);
        if (flag) fail("test code 600: error flag");
        test_discharge(50, "test code 50", value, flag);
        if (!flag || value != T_ARM) fail($sformatf("test code 50: count %0d, flag %b", value, flag));
        test_discharge(0, "test code 0", value, flag);
        if (!flag || value != T_ARM) fail($sformatf("test code 0: count %0d, flag %b", value, flag));
        sel = 3'd2;
        test_discharge(900, "test code 900, select 2", value, flag);
        if (flag) fail("test code 900: error flag");
        $display("test mode at 70 C: code 900 at select 2 counts %0d", value);

        // overflow in test mode
        setup_core(0, 1.62, 0.0, table_insertion[1], table_tap[1], 40.0);
        sel = 3'd0;
        test_discharge(1023, "overflow in test mode", value, flag);
        if (!flag || value != COUNT_MAX) fail($sformatf("overflow in test mode: count %0d, flag %b", value, flag));
        @(negedge clk);
        test_en = 1'b0;
        repeat (3) @(negedge clk);
        if (done !== 1'b0 || error !== 1'b0 || conn !== 1'b0 || rst !== 1'b1)
            fail("leaving test mode did not return to idle");

        // overflow in a search
        discharges_before = monitor.discharges;
        `PULSE(start);
        `WAIT_LEVEL(done, 1'b1, 80000, "search with an overflow");
        if (error !== 1'b1 || monitor.discharges != discharges_before + 1
            || monitor.count_log[discharges_before] != COUNT_MAX || !monitor.overflow_log[discharges_before])
            fail($sformatf("search overflow: error %b after %0d discharges", error,
                           monitor.discharges - discharges_before));

        // step top, one and two groups, and a first start below the threshold
        step_on = 1;
        sel = 3'd7;
        for (int k = 0; k < 3; k++) begin
            int groups_value, r_value;
            groups_value = k == 2 ? 0 : k;
            r_value      = k == 2 ? 50 : 400 + k;
            setup_core(2, 1.98, 70.0, table_insertion[k == 1 ? 2 : 0], table_tap[k == 1 ? 2 : 0], 1.0);
            @(negedge clk);
            step_r = 10'(r_value);
            step_groups = 4'(groups_value);
            first_index = step_monitor.discharges;
            `PULSE(step_start);
            `WAIT_LEVEL(step_done, 1'b1, 12 * 2 * 300 + CAL_CLOCKS + 100, "step top done");
            #1;
            step_monitor.check_step($sformatf("step top r = %0d", r_value), first_index, r_value, groups_value,
                                    1'b0, 0, 0, sel, step_top.tap_low, step_top.tap_span, step_n1, step_n2,
                                    step_n3, step_overflow, step_no_crossing, value);
            if (step_top.tap_low != table_low(k == 1 ? 2 : 0) || step_top.tap_span != table_span(k == 1 ? 2 : 0)
                || step_cal_failed)
                fail($sformatf("step top taps %0d + %0d", step_top.tap_low, step_top.tap_span));
            if ((k == 2) != (step_no_crossing && step_monitor.discharges == first_index + 1))
                fail($sformatf("step top r = %0d: no crossing %b after %0d discharges", r_value, step_no_crossing,
                               step_monitor.discharges - first_index));
            repeat (3) @(negedge clk);
        end
        step_on = 0;

        // range remedy on the second logic, whose first n1 at select 7 is short
        narrow_on = 1;
        sel = 3'd7;
        `PULSE(narrow_start);
        wait (narrow_monitor.discharges >= 8);
        @(negedge clk);
        begin
            int shift_value;
            shift_value = expected_shift(narrow_monitor.count_log[0], N1_MIN, 7);
            if (narrow_monitor.count_log[0] >= N1_MIN || narrow.sel_effective != 7 - shift_value)
                fail($sformatf("range remedy: first n1 %0d, effective select %0d", narrow_monitor.count_log[0],
                               narrow.sel_effective));
            if (narrow_monitor.legs_log[0] != thermometer(7) || narrow_monitor.code_log[1] != 512)
                fail("range remedy: first discharges");
            for (int d = 1; d < 8; d++)
                if (narrow_monitor.legs_log[d] != thermometer(7 - shift_value))
                    fail($sformatf("range remedy: discharge %0d on legs %b", d, narrow_monitor.legs_log[d]));
            $display("range remedy: first n1 %0d at select 7, %0d at effective select %0d",
                     narrow_monitor.count_log[0], narrow_monitor.count_log[1], 7 - shift_value);
        end

        // test mode entered in the middle of a discharge of the search, then left in the middle of one
        wait (narrow_conn === 1'b1);
        repeat (5) @(negedge clk);
        narrow_test_en = 1'b1;
        test_code = 10'd700;
        repeat (2) @(negedge clk);
        if (narrow_conn !== 1'b0 || narrow_run !== 1'b0 || narrow_legs !== 8'h00)
            fail("entering test mode did not end the discharge");
        `WAIT_LEVEL(narrow.cal_busy, 1'b1, 10, "calibration on entering test mode");
        `WAIT_LEVEL(narrow_done, 1'b1, CAL_CLOCKS + 2000, "test result after the search");
        if (narrow_monitor.role_log[narrow_monitor.discharges - 1] != 0
            || narrow_monitor.code_log[narrow_monitor.discharges - 1] != 700
            || narrow_monitor.legs_log[narrow_monitor.discharges - 1] != thermometer(7))
            fail("test discharge after the search");
        wait (narrow_run === 1'b1);
        @(negedge clk);
        narrow_test_en = 1'b0;
        repeat (3) @(negedge clk);
        if (narrow_conn !== 1'b0 || narrow_done !== 1'b0 || narrow_error !== 1'b0 || narrow_rst !== 1'b1)
            fail("leaving test mode did not return to idle");
        discharges_before = narrow_monitor.discharges;
        repeat (400) @(negedge clk);
        if (narrow_monitor.discharges != discharges_before || narrow_conn !== 1'b0 || narrow.cal_busy)
            fail("activity after leaving test mode without a start");
        narrow_on = 0;

        // reset in the middle of a discharge, away from a clock edge
        setup_core(0, 1.98, 70.0, table_insertion[1], table_tap[1], 1.0);
        narrow_on = 1;
        step_on   = 1;
        sel = 3'd6;
        `PULSE(start);
        `WAIT_LEVEL(run, 1'b1, CAL_CLOCKS + 400, "discharge to reset");
        #(3.3 * PERIOD) rst_n = 1'b0;
        #1 check_known("reset during a discharge");
        check_safe("reset during a discharge");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_safe("after the reset during a discharge");
        narrow_on = 0;
        step_on   = 0;

        // whole searches against the model
        if (!quick) begin
            setup_core(0, 1.8, 27.0, table_insertion[1], table_tap[1], 1.0);
            full_search("search at 27 C, 1.8 V", 2, 737, 1);

            // with the threshold at VDD/8, m3 = 128 of the trial r = 256 starts below it and must count as too small
            setup_core(0, 1.62, 27.0, table_insertion[0], table_tap[0], 1.0);
            for (int s = 0; s < 3; s++) core.threshold[s] = 0.125;
            @(negedge clk);
            sel = 3'd2;
            target = 12'd655;
            steps_checked = 0;
            watching = 1;
            `PULSE(start);
            `WAIT_LEVEL(steps_checked >= 2, 1'b1, 400_000, "trial 256");
            `WAIT_LEVEL(dut.step_start, 1'b1, 400, "trial 384");
            repeat (2) @(negedge clk);
            watching = 0;
            test_en = 1'b1;
            repeat (4) @(negedge clk);
            test_en = 1'b0;
            repeat (4) @(negedge clk);
            if (steps_checked != 2 || trials_log[1] != 256 || !no_crossing_trials[1] || lengths_log[1] != 3
                || dut.search.r != 0)
                fail($sformatf("threshold at VDD/8: trial %0d, no crossing %b after %0d discharges, r = %0d after the abort",
                               trials_log[1], no_crossing_trials[1], lengths_log[1], dut.search.r));
            $display("threshold at VDD/8: trial 256 ended without a crossing after %0d discharges", lengths_log[1]);
        end

        failures += monitor.failures + narrow_monitor.failures + step_monitor.failures + step_unit.failures
                    + narrow_unit.failures;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        if ($test$plusargs("strict") && (failures != 0 || $countones(unknown_mask) != 0))
            $fatal(1, "logic bench failed");
        $finish;
    end

    // watchdog
    initial begin
        #((quick ? 3.0e6 : 3.0e7) * PERIOD);
        fail("bench timed out");
        $display("failures = %0d", failures + monitor.failures + narrow_monitor.failures + step_monitor.failures
                 + step_unit.failures + narrow_unit.failures);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $fatal(1, "logic bench timed out");
    end

endmodule
