`timescale 1ns / 1ps

module mitdrop_logic_tb;

    localparam real VDD         = 1.8;
    localparam real PERIOD      = 62.5;
    localparam int  T_ARM       = 64;
    localparam int  RUN_DELAY   = 16;
    localparam int  COUNT_MAX   = 65535;
    localparam int  MAX_REPORTS = 40;
    localparam int  MAX_LOG     = 12 * 128;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [9:0]  r = '0;
    logic [2:0]  group_log2 = '0;
    logic [2:0]  sel = '0;
    logic        det = 1'b0;
    logic        rst, set, dac_bit, share, swap, clr, conn;
    logic [3:0]  phase;
    logic [7:0]  leg_en;
    logic [25:0] n1, n2, n3;
    logic [15:0] count;
    logic        busy, done, overflow, no_crossing;

    int failures = 0;
    int unknown_outputs = 0;

    mitdrop_step_top #(.T_ARM(T_ARM)) dut (.*);

    // the select decode alone, with the legs running
    logic [7:0] leg_decode;
    mitdrop_select decode (.sel, .run(1'b1), .leg_en(leg_decode));

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // unknown outputs
    localparam int OUTPUT_BITS = 117;
    logic [OUTPUT_BITS-1:0] unknown_mask = '0;

    function automatic logic [OUTPUT_BITS-1:0] outputs_now();
        return {rst, set, dac_bit, share, swap, clr, conn, phase, leg_en, n1, n2, n3, count,
                busy, done, overflow, no_crossing};
    endfunction

    task automatic check_known(input string where);
        logic [OUTPUT_BITS-1:0] value;
        value = outputs_now();
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1) unknown_mask[b] = 1'b1;
        if ($isunknown(value)) $display("unknown output bits %s: %b", where, value);
    endtask

    task automatic check_safe(input string where);
        if (conn !== 1'b0 || set !== 1'b0 || share !== 1'b0 || rst !== 1'b1 || clr !== 1'b1
            || swap !== 1'b0 || busy !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: core drive or status not in the reset state", where));
    endtask

    // dac model
    // C1 takes bit*VDD at the end of set and shares with C2 at the end of share.
    real  v1 = 0.0, v2 = 0.0;
    logic set_bit;

    always @(dac_bit)
        if (set === 1'b1) fail("bit moved while set was high");

    always @(phase)
        if (conn === 1'b1) fail("phase moved while conn was high");

    always @(swap)
        if (rst !== 1'b1 && rst_n === 1'b1) fail("swap moved while rst was low");

    // sequence monitor, sampled between edges
    typedef enum {NONE, RST_FALL, SET_FALL, SHARE_FALL} event_t;

    logic   last_set = 0, last_share = 0, last_rst = 0, last_conn = 0;
    logic [3:0] last_phase = '0;
    event_t last_event = NONE;
    int     set_run = 0, share_run = 0, gap_run = 0, rst_run = 0, clr_low_run = 0, conn_run = 0;
    int     rst_length = 0, set_pulses = 0, share_pulses = 0;
    int     conn_length = 0;

    // per-discharge log
    int  monitor_index = 0, model_index = 0;
    int  code_log[MAX_LOG];
    int  phase_log[MAX_LOG];
    bit  swap_log[MAX_LOG];
    int  count_log[MAX_LOG];
    int  expected_log[MAX_LOG];
    int  length_log[MAX_LOG];
    bit  overflow_log[MAX_LOG];
    bit  no_crossing_log[MAX_LOG];

    always @(negedge clk) begin
        if (set === 1'b1 && share === 1'b1) fail("set and share overlap");
        if ((set || share) && rst) fail("rst high during set or share");
        if ((set || share) && !clr) fail("clr low during the conversion");
        if (rst && !clr) fail("rst high without clr");
        if (conn && (rst || clr || set || share)) fail("conn high together with rst, clr, set or share");

        if (rst) begin
            v1 = 0.0;
            v2 = 0.0;
        end

        if (rst && !last_rst) begin
            set_pulses   = 0;
            share_pulses = 0;
        end
        if (!rst && last_rst) begin
            last_event = RST_FALL;
            rst_length = rst_run;
            gap_run    = 0;
        end

        if (set && !last_set) begin
            set_bit = dac_bit;
            if (set_pulses == 0) begin
                if (last_event != RST_FALL || rst_length < 16 || gap_run < 1)
                    fail($sformatf("first set without 16 clocks of reset and a gap (reset %0d, gap %0d)",
                                   rst_length, gap_run));
            end else if (last_event != SHARE_FALL || gap_run != 1)
                fail($sformatf("set after share with a gap of %0d clocks", gap_run));
        end
        if (!set && last_set) begin
            if (set_run != 7) fail($sformatf("set high for %0d clocks", set_run));
            v1 = set_bit ? VDD : 0.0;
            set_pulses++;
            last_event = SET_FALL;
            gap_run    = 0;
        end

        if (share && !last_share)
            if (last_event != SET_FALL || gap_run != 1)
                fail($sformatf("share after set with a gap of %0d clocks", gap_run));
        if (!share && last_share) begin
            if (share_run != 7) fail($sformatf("share high for %0d clocks", share_run));
            v1 = (v1 + v2) / 2.0;
            v2 = v1;
            share_pulses++;
            last_event = SHARE_FALL;
            gap_run    = 0;
        end

        if (conn && !last_conn) begin
            if (clr_low_run != 1) fail($sformatf("clr low for %0d clocks before conn", clr_low_run));
            if (set_pulses != 10 || share_pulses != 10)
                fail($sformatf("%0d set and %0d share pulses before conn", set_pulses, share_pulses));
            if (phase !== last_phase) fail("phase moved as conn rose");
        end
        if (!conn && last_conn) begin
            conn_length = conn_run;
            if (monitor_index < MAX_LOG) begin
                count_log[monitor_index]       = count;
                length_log[monitor_index]      = conn_run;
                overflow_log[monitor_index]    = dut.step.sequencer.overflow;
                no_crossing_log[monitor_index] = dut.step.sequencer.no_crossing;
            end
            monitor_index++;
        end

        if (conn && conn_run >= RUN_DELAY) begin
            if (leg_en !== leg_decode)
                fail($sformatf("legs %b during the run at sel = %0d", leg_en, sel));
        end else if (leg_en !== 8'h00)
            fail($sformatf("legs %b outside the run, %0d clocks after conn", leg_en, conn_run));

        set_run     = set ? set_run + 1 : 0;
        share_run   = share ? share_run + 1 : 0;
        rst_run     = rst ? rst_run + 1 : 0;
        conn_run    = conn ? conn_run + 1 : 0;
        clr_low_run = clr ? 0 : clr_low_run + 1;
        gap_run     = (set || share || rst) ? 0 : gap_run + 1;
        last_set    = set;
        last_share  = share;
        last_rst    = rst;
        last_conn   = conn;
        last_phase  = phase;
    end

    // behavioural detector
    // det rises det_rise_ns after conn when the start is above the threshold and falls when the
    // stack current I(V) = I_th*exp((V - Vth)/Vs) has taken the node down to the threshold.
    real det_threshold = VDD / 9.0;
    real det_current   = 0.4e-9;
    real det_cap       = 2.0e-12;
    real det_vs        = 0.07;
    real det_gain      = 0.97;
    real det_delay_ns  = 150.0;
    real det_rise_ns   = 250.0;
    bit  det_stuck     = 0;

    typedef enum {CROSSING, NO_CROSSING, OVERFLOW} outcome_t;
    outcome_t outcome_log[MAX_LOG];

    initial forever begin
        real      start_voltage, cross_ns, cycles;
        outcome_t outcome;
        int       expected;

        @(posedge conn);
        start_voltage = v2 * det_gain;
        cross_ns = RUN_DELAY * PERIOD + det_delay_ns + det_cap * det_vs / det_current * 1.0e9
                   * (1.0 - $exp(-(start_voltage - det_threshold) / det_vs));
        cycles = cross_ns / PERIOD - $floor(cross_ns / PERIOD);
        if (cycles < 0.02 || cycles > 0.98) cross_ns = cross_ns + 0.05 * PERIOD;

        if (start_voltage <= det_threshold || cross_ns < det_rise_ns + 4.0 * PERIOD) begin
            outcome  = NO_CROSSING;
            expected = T_ARM;
        end else if (det_stuck || cross_ns > 65000.0 * PERIOD) begin
            outcome  = OVERFLOW;
            expected = COUNT_MAX;
        end else begin
            outcome  = CROSSING;
            expected = $rtoi($floor(cross_ns / PERIOD)) + 2;
        end
        if (model_index < MAX_LOG) begin
            code_log[model_index]     = $rtoi(v2 / VDD * 1024.0 + 0.5);
            phase_log[model_index]    = phase;
            swap_log[model_index]     = swap;
            outcome_log[model_index]  = outcome;
            expected_log[model_index] = expected;
        end
        model_index++;

        fork : discharge_model
            if (outcome != NO_CROSSING) begin
                #(det_rise_ns) det = 1'b1;
                if (outcome == CROSSING) #(cross_ns - det_rise_ns) det = 1'b0;
            end
            @(negedge conn);
        join_any
        disable discharge_model;
        if (det) begin
            wait (clr === 1'b1);
            det = 1'b0;
        end
    end

    // step runner
    int step_discharges;

    task automatic run_step(input int r_value, input int log2, input int limit_cycles, output bit finished);
        @(negedge clk);
        monitor_index = 0;
        model_index   = 0;
        r             = 10'(r_value);
        group_log2    = 3'(log2);
        start         = 1'b1;
        @(negedge clk);
        start = 1'b0;
        finished = 0;
        fork : wait_done
            begin
                @(posedge done);
                finished = 1;
            end
            #(limit_cycles * PERIOD);
        join_any
        disable wait_done;
        @(negedge clk);
        step_discharges = monitor_index;
        if (!finished) fail($sformatf("step at r = %0d, i = %0d did not finish", r_value, log2));
        if (monitor_index != model_index)
            fail($sformatf("%0d discharges seen by the monitor, %0d by the detector model",
                           monitor_index, model_index));
    endtask

    function automatic int expected_code(input int r_value, input int d);
        int j;
        j = (d / 3) % 4;
        case (d % 3)
            0:       return r_value;
            1:       return (3 * r_value + j) / 4;
            default: return (2 * r_value + j) / 4;
        endcase
    endfunction

    // each discharge against the models
    task automatic check_discharges(input int r_value, input int discharges);
        for (int d = 0; d < discharges && d < MAX_LOG; d++) begin
            if (code_log[d] != expected_code(r_value, d))
                fail($sformatf("r = %0d discharge %0d: code %0d on the dac, %0d expected",
                               r_value, d, code_log[d], expected_code(r_value, d)));
            if (count_log[d] != expected_log[d])
                fail($sformatf("r = %0d discharge %0d: count %0d, %0d expected",
                               r_value, d, count_log[d], expected_log[d]));
            if (overflow_log[d] != (outcome_log[d] == OVERFLOW)
                || no_crossing_log[d] != (outcome_log[d] == NO_CROSSING))
                fail($sformatf("r = %0d discharge %0d: overflow %b, no crossing %b, outcome %0d",
                               r_value, d, overflow_log[d], no_crossing_log[d], outcome_log[d]));
        end
    endtask

    // a whole step with every discharge crossing
    task automatic check_step(input int r_value, input int log2);
        int  discharges, repeats, groups;
        longint sum1, sum2, sum3, count1, count2, count3;
        bit  [15:0] taps_used;

        discharges = 12 << log2;
        repeats    = 4 << log2;
        groups     = 1 << log2;
        if (step_discharges != discharges)
            fail($sformatf("r = %0d, i = %0d: %0d discharges, %0d expected",
                           r_value, log2, step_discharges, discharges));
        check_discharges(r_value, discharges);

        // code sums
        sum1 = 0; sum2 = 0; sum3 = 0; count1 = 0; count2 = 0; count3 = 0;
        for (int d = 0; d < discharges; d++)
            case (d % 3)
                0: begin sum1 += code_log[d]; count1 += count_log[d]; end
                1: begin sum2 += code_log[d]; count2 += count_log[d]; end
                default: begin sum3 += code_log[d]; count3 += count_log[d]; end
            endcase
        if (sum1 != longint'(4 * r_value) * groups || sum2 != longint'(3 * r_value) * groups
            || sum3 != longint'(2 * r_value) * groups)
            fail($sformatf("r = %0d: code sums %0d %0d %0d over %0d groups", r_value,
                           sum1, sum2, sum3, groups));

        // accumulators and flags
        if (n1 != count1 || n2 != count2 || n3 != count3)
            fail($sformatf("r = %0d: accumulators %0d %0d %0d, counts sum to %0d %0d %0d",
                           r_value, n1, n2, n3, count1, count2, count3));
        if (count != count_log[discharges - 1]) fail("last count not reported");
        if (overflow || no_crossing) fail($sformatf("r = %0d: step flags set", r_value));

        // roles trade on alternate groups
        for (int d = 0; d < discharges; d++)
            if (swap_log[d] != (d / 12) % 2)
                fail($sformatf("r = %0d discharge %0d: swap %0d in group %0d", r_value, d,
                               swap_log[d], d / 12));

        // tap order
        taps_used = '0;
        for (int rep = 0; rep < repeats; rep++) begin
            if (phase_log[3 * rep + 1] != phase_log[3 * rep] || phase_log[3 * rep + 2] != phase_log[3 * rep])
                fail($sformatf("repeat %0d: taps %0d %0d %0d differ", rep, phase_log[3 * rep],
                               phase_log[3 * rep + 1], phase_log[3 * rep + 2]));
            if (rep > 0 && phase_log[3 * rep] != (phase_log[3 * rep - 3] + 1) % 16)
                fail($sformatf("repeat %0d: tap %0d after %0d", rep, phase_log[3 * rep],
                               phase_log[3 * rep - 3]));
            if (rep < 16) taps_used[phase_log[3 * rep]] = 1'b1;
        end
        if (repeats >= 16 && taps_used != 16'hffff)
            fail($sformatf("taps used over 16 repeats: %b", taps_used));
    endtask

    task automatic fast_detector();
        det_threshold = -0.05;
        det_current   = 40.0e-9;
        det_gain      = 0.97;
        det_stuck     = 0;
    endtask

    task automatic slow_detector(input real threshold);
        det_threshold = threshold;
        det_current   = 2.0e-9;
        det_gain      = 0.97;
        det_stuck     = 0;
    endtask

    initial begin
        bit finished, quick;
        int units;

        // reset
        #2 rst_n = 1'b0;
        #1 check_known("during reset");
        check_safe("during reset");
        repeat (3) @(negedge clk);
        check_known("at the end of reset");
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check_known("after reset");
        end
        check_safe("after reset");

        // stack select
        for (int s = 0; s < 8; s++) begin
            sel = 3'(s);
            #1;
            units = 0;
            for (int k = 0; k < 8; k++)
                if (leg_decode[k]) units += k == 0 ? 1 : 1 << (k - 1);
            if (leg_decode !== 8'((1 << (s + 1)) - 1) || units != 1 << s)
                fail($sformatf("sel = %0d: leg_en %b, %0d units", s, leg_decode, units));
            if (leg_en !== 8'h00)
                fail($sformatf("sel = %0d: legs %b while idle", s, leg_en));
        end
        sel = 3'd3;

        // code sums for every r
        // +quick keeps the ends, the carry at 512 and a spread of r, for the bench's own tests.
        quick = $test$plusargs("quick");
        fast_detector();
        for (int r_value = 0; r_value < 1024; r_value++)
            if (!quick || r_value < 8 || r_value > 1015 || (r_value >= 510 && r_value < 514)
                || r_value % 97 == 0) begin
                run_step(r_value, 0, 12 * 400, finished);
                if (finished) check_step(r_value, 0);
            end

        // group counts and tap wrap
        for (int log2 = 1; log2 < (quick ? 3 : 8); log2++) begin
            run_step(337, log2, (12 << log2) * 400, finished);
            if (finished) check_step(337, log2);
        end

        // tap order with crossing times near the real ones
        slow_detector(VDD / 9.0);
        run_step(400, 2, 48 * 2000, finished);
        if (finished) check_step(400, 2);

        // r = 256 after r = 512 with the threshold at VDD/8
        // m3 = 128 starts exactly at the threshold, so det never rises.
        slow_detector(VDD / 8.0);
        det_gain = 1.0;
        run_step(512, 0, 12 * 2000, finished);
        if (finished) check_step(512, 0);
        run_step(256, 0, 12 * 2000, finished);
        check_discharges(256, step_discharges);
        if (step_discharges != 3) fail($sformatf("r = 256: %0d discharges before no crossing", step_discharges));
        if (!no_crossing || overflow) fail("r = 256: step not ended as no crossing");
        if (length_log[2] != T_ARM || count_log[2] == COUNT_MAX)
            fail($sformatf("r = 256: conn high %0d clocks, count %0d", length_log[2], count_log[2]));
        if (n1 != count_log[0] || n2 != count_log[1] || n3 != 0)
            fail("r = 256: accumulators include the discharge with no crossing");

        // start below the threshold on the first discharge
        slow_detector(VDD / 9.0);
        run_step(50, 0, 12 * 2000, finished);
        check_discharges(50, step_discharges);
        if (step_discharges != 1 || !no_crossing || overflow || count == COUNT_MAX || length_log[0] != T_ARM)
            fail($sformatf("r = 50: %0d discharges, flags %b%b, count %0d, conn high %0d clocks",
                           step_discharges, overflow, no_crossing, count, length_log[0]));

        // det never falls
        slow_detector(VDD / 9.0);
        det_stuck = 1;
        run_step(400, 0, 70000, finished);
        check_discharges(400, step_discharges);
        if (step_discharges != 1 || count != COUNT_MAX || !overflow || no_crossing)
            fail($sformatf("stuck det: %0d discharges, count %0d, flags %b%b",
                           step_discharges, count, overflow, no_crossing));

        // reset in the middle of a discharge, away from a clock edge
        fast_detector();
        @(negedge clk);
        r          = 10'd300;
        group_log2 = 3'd0;
        start      = 1'b1;
        @(negedge clk);
        start = 1'b0;
        fork : wait_conn
            @(posedge conn);
            #(400 * PERIOD) fail("no discharge to reset");
        join_any
        disable wait_conn;
        #(3.3 * PERIOD) rst_n = 1'b0;
        #1 check_known("reset during a discharge");
        check_safe("reset during a discharge");
        if (count !== '0 || n1 !== '0) fail("counts not cleared by reset");
        @(negedge clk) rst_n = 1'b1;
        run_step(300, 0, 12 * 400, finished);
        if (finished) check_step(300, 0);

        unknown_outputs = $countones(unknown_mask);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if ($test$plusargs("strict") && (failures != 0 || unknown_outputs != 0))
            $fatal(1, "logic bench failed");
        $finish;
    end

    // watchdog
    initial begin
        #(($test$plusargs("quick") ? 1.5e6 : 8.0e6) * PERIOD);
        fail("bench timed out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $fatal(1, "logic bench timed out");
    end

endmodule
