`timescale 1ns / 1ps

module mitdrop_drive_monitor
    import mitdrop_bench_pkg::*;
#(
    parameter string NAME = "",
    parameter real   PERIOD = 62.5,
    parameter int    T_ARM = 64,
    parameter int    RUN_DELAY = 16,
    parameter int    CAL_TRIALS = 18,
    parameter int    CAL_PULSE = 4,
    parameter int    MAX_LOG = 4096
) (
    input logic        clk,
    input logic        rst_n,
    input logic        rst,
    input logic        set,
    input logic        dac_bit,
    input logic        share,
    input logic        swap,
    input logic        clr,
    input logic        conn,
    input logic        run,
    input logic [8:0]  phase,
    input logic [7:0]  leg_en,
    input logic        det,
    input logic        run_d,
    input logic [15:0] count,
    input logic        overflow,
    input logic        no_crossing,
    input logic        finished,
    input logic        calibrating
);

    localparam real NEVER = 1.0e18;
    localparam int  COUNT_MAX = 65535;

    int failures = 0;
    int reports = 0;

    task automatic fail(input string message);
        failures++;
        reports++;
        if (reports <= 20) $display("FAIL %s at %0.1f ns: %s", NAME, $realtime, message);
    endtask

    // per-discharge log
    int  discharges = 0;
    int  code_log[MAX_LOG];
    bit  role_log[MAX_LOG];
    int  phase_log[MAX_LOG];
    int  legs_log[MAX_LOG];
    int  count_log[MAX_LOG];
    bit  overflow_log[MAX_LOG];
    bit  no_crossing_log[MAX_LOG];
    real cross_log[MAX_LOG];
    int  length_log[MAX_LOG];

    // calibration log
    int  calibrations = 0;
    int  cal_trials = 0;
    int  cal_clocks = 0;
    int  cal_last_clocks = 0;
    int  cal_last_trials = 0;

    function automatic void clear();
        discharges = 0;
    endfunction

    // ideal serial dac: the code that the bit stream sets
    int  dac_code = 0;
    int  bits_seen = 0;
    logic bit_at_set;

    always @(dac_bit)
        if (set === 1'b1 && rst_n === 1'b1) fail("bit moved while set was high");

    always @(swap)
        if (rst !== 1'b1 && rst_n === 1'b1) fail("swap moved while rst was low");

    always @(phase)
        if (rst_n === 1'b1 && (run === 1'b1 || run_d === 1'b1 || conn === 1'b1))
            fail($sformatf("phase moved to %0d while run, run_d or conn was high", phase));

    // times within one discharge, from the clock edge that raised conn
    real conn_time = 0.0, det_rise = NEVER, det_fall = NEVER, legs_time = NEVER;

    always @(posedge conn) begin
        conn_time = $realtime;
        det_rise  = NEVER;
        det_fall  = NEVER;
        legs_time = NEVER;
        if (det === 1'b1) det_rise = 0.0;
    end

    always @(posedge det)
        if (conn === 1'b1 && det_rise == NEVER) det_rise = $realtime - conn_time;

    always @(negedge det)
        if (conn === 1'b1 && det_rise != NEVER && det_fall == NEVER) det_fall = $realtime - conn_time;

    always @(posedge run_d)
        if (conn === 1'b1 && legs_time == NEVER) legs_time = $realtime - conn_time;

    // index of the first clock edge at or after a time
    function automatic int edge_after(input real time_ns, input real shift_ns);
        return $rtoi($ceil((time_ns + shift_ns) / PERIOD));
    endfunction

    // count and flags that the counter must give for det's edges
    task automatic expected_result(input real shift_ns, output int expected, output bit flag_overflow,
                                   output bit flag_no_crossing);
        int rise_edge, fall_edge;
        rise_edge = det_rise == NEVER ? 1 << 30 : edge_after(det_rise, shift_ns);
        fall_edge = det_fall == NEVER ? 1 << 30 : edge_after(det_fall, shift_ns);
        flag_overflow    = 1'b0;
        flag_no_crossing = 1'b0;
        if (rise_edge > T_ARM - 2 || rise_edge >= fall_edge) begin
            expected         = T_ARM;
            flag_no_crossing = 1'b1;
        end else if (fall_edge + 1 >= COUNT_MAX) begin
            expected      = COUNT_MAX;
            flag_overflow = 1'b1;
        end else
            expected = fall_edge + 1;
    endtask

    // sequence rules, sampled between edges
    typedef enum {NONE, RST_FALL, SET_FALL, SHARE_FALL} event_t;

    logic   last_set = 0, last_share = 0, last_rst = 0, last_conn = 0, last_run = 0;
    logic [8:0] last_phase = '0;
    event_t last_event = NONE;
    int     set_run = 0, share_run = 0, gap_run = 0, rst_run = 0, clr_low_run = 0, conn_run = 0;
    int     run_run = 0;
    int     rst_length = 0, set_pulses = 0, share_pulses = 0;
    int     legs_during = 0;
    bit     run_seen = 0;

    function automatic bit is_thermometer(input logic [7:0] legs);
        for (int s = 0; s < 8; s++)
            if (legs == 8'((1 << (s + 1)) - 1)) return 1'b1;
        return 1'b0;
    endfunction

    // most clocks of a discharge change nothing but the counter
    always @(negedge clk) if (rst_n === 1'b1) begin
      if (conn === 1'b1 && last_conn && run === last_run && !rst && !clr && !set && !share && !calibrating) begin
        if (leg_en !== 8'(legs_during)) fail($sformatf("legs moved to %b during the discharge", leg_en));
        if (phase !== last_phase) fail("phase moved during the discharge");
        conn_run++;
        clr_low_run++;
        gap_run++;
        if (run) run_run++;
      end else begin
        if (set === 1'b1 && share === 1'b1) fail("set and share overlap");
        if ((set || share) && rst) fail("rst high during set or share");
        if ((set || share) && !clr) fail("clr low during the conversion");
        if (rst && !clr) fail("rst high without clr");
        if (conn && (rst || clr || set || share)) fail("conn high together with rst, clr, set or share");
        if (phase !== last_phase && (run || last_run || conn))
            fail($sformatf("phase moved from %0d to %0d with run or conn high", last_phase, phase));

        if (rst) begin
            dac_code  = 0;
            bits_seen = 0;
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
            bit_at_set = dac_bit;
            if (set_pulses == 0) begin
                if (last_event != RST_FALL || rst_length < 16 || gap_run < 1)
                    fail($sformatf("first set without 16 clocks of reset and a gap (reset %0d, gap %0d)",
                                   rst_length, gap_run));
            end else if (last_event != SHARE_FALL || gap_run != 1)
                fail($sformatf("set after share with a gap of %0d clocks", gap_run));
        end
        if (!set && last_set) begin
            if (set_run != 7) fail($sformatf("set high for %0d clocks", set_run));
            if (bit_at_set !== dac_bit) fail("bit moved during set");
            if (dac_bit) dac_code += 1 << bits_seen;
            bits_seen++;
            set_pulses++;
            last_event = SET_FALL;
            gap_run    = 0;
        end

        if (share && !last_share)
            if (last_event != SET_FALL || gap_run != 1)
                fail($sformatf("share after set with a gap of %0d clocks", gap_run));
        if (!share && last_share) begin
            if (share_run != 7) fail($sformatf("share high for %0d clocks", share_run));
            share_pulses++;
            last_event = SHARE_FALL;
            gap_run    = 0;
        end

        if (conn && !last_conn) begin
            if (clr_low_run != 1) fail($sformatf("clr low for %0d clocks before conn", clr_low_run));
            if (set_pulses != 10 || share_pulses != 10)
                fail($sformatf("%0d set and %0d share pulses before conn", set_pulses, share_pulses));
            if (!is_thermometer(leg_en)) fail($sformatf("legs %b at conn", leg_en));
            legs_during = leg_en;
            run_seen    = 0;
        end

        // legs, run and the calibration pulses
        if (conn) begin
            if (leg_en !== 8'(legs_during)) fail($sformatf("legs moved to %b during the discharge", leg_en));
            if (run && !last_run && conn_run != RUN_DELAY)
                fail($sformatf("run rose %0d clocks after conn", conn_run));
            if (!run && last_run && last_conn) fail("run fell before conn");
            if (run) run_seen = 1;
        end else begin
            if (leg_en !== 8'h00) fail($sformatf("legs %b without conn", leg_en));
            if (run && !calibrating) fail("run high outside a discharge and a calibration");
        end
        if (calibrating) begin
            if (conn || set || share || !clr || !rst)
                fail("calibration pulse without rst and clr high and conn low");
            cal_clocks++;
            if (run && !last_run) cal_trials++;
            if (!run && last_run && run_run != CAL_PULSE)
                fail($sformatf("calibration pulse of %0d clocks", run_run));
        end

        // a discharge that an abort ended is logged with a count of -1
        if (!conn && last_conn && finished !== 1'b1) begin
            if (discharges < MAX_LOG) begin
                code_log[discharges]  = dac_code;
                count_log[discharges] = -1;
            end
            discharges++;
        end else if (!conn && last_conn) begin
            int  expected, early_count, late_count;
            bit  flag_overflow, flag_no_crossing, early_overflow, early_no_crossing;
            bit  late_overflow, late_no_crossing;
            expected_result(0.0, expected, flag_overflow, flag_no_crossing);
            expected_result(-0.01, early_count, early_overflow, early_no_crossing);
            expected_result(0.01, late_count, late_overflow, late_no_crossing);
            if (!((count == expected && overflow == flag_overflow && no_crossing == flag_no_crossing)
                  || (count == early_count && overflow == early_overflow && no_crossing == early_no_crossing)
                  || (count == late_count && overflow == late_overflow && no_crossing == late_no_crossing)))
                fail($sformatf("discharge %0d: count %0d, flags %b%b, det %0.1f to %0.1f ns, expected %0d, %b%b",
                               discharges, count, overflow, no_crossing, det_rise, det_fall, expected,
                               flag_overflow, flag_no_crossing));
            if (!run_seen && conn_run > RUN_DELAY + 1) fail("the legs never ran");
            if (discharges < MAX_LOG) begin
                code_log[discharges]        = dac_code;
                role_log[discharges]        = swap;
                phase_log[discharges]       = phase;
                legs_log[discharges]        = legs_during;
                count_log[discharges]       = count;
                overflow_log[discharges]    = overflow;
                no_crossing_log[discharges] = no_crossing;
                cross_log[discharges]       = det_fall == NEVER || legs_time == NEVER ? -1.0
                                              : det_fall - legs_time;
                length_log[discharges]      = conn_run;
            end
            discharges++;
        end

        set_run     = set ? set_run + 1 : 0;
        share_run   = share ? share_run + 1 : 0;
        rst_run     = rst ? rst_run + 1 : 0;
        conn_run    = conn ? conn_run + 1 : 0;
        run_run     = run ? run_run + 1 : 0;
        clr_low_run = clr ? 0 : clr_low_run + 1;
        gap_run     = (set || share || rst) ? 0 : gap_run + 1;
        last_set    = set;
        last_share  = share;
        last_rst    = rst;
        last_conn   = conn;
        last_run    = run;
        last_phase  = phase;
      end
    end

    // calibrations, each counted once it ends
    always @(negedge calibrating) if (rst_n === 1'b1) begin
        calibrations++;
        cal_last_clocks = cal_clocks;
        cal_last_trials = cal_trials;
        cal_clocks = 0;
        cal_trials = 0;
    end

    always @(negedge rst_n) begin
        cal_clocks = 0;
        cal_trials = 0;
        set_run = 0;
        share_run = 0;
        rst_run = 0;
        conn_run = 0;
        run_run = 0;
        last_event = NONE;
        last_set = 0;
        last_share = 0;
        last_rst = 1;
        last_conn = 0;
        last_run = 0;
        last_phase = '0;
    end

    // one step against the log from discharge first on
    task automatic check_step(input string label, input int first, input int r, input int log2,
                              input bit automatic_groups, input longint target_count, input int n1_min,
                              input int sel_pin, input int low, input int span, input longint sum1,
                              input longint sum2, input longint sum3, input bit step_overflow,
                              input bit step_no_crossing, output int groups_used);
        int     start_index, sel_effective, groups, expected_total, last, index, slot, q;
        bit     flagged, ended;
        longint sums[3], codes[3];

        flagged = step_overflow || step_no_crossing;
        last    = discharges - 1;
        start_index   = first;
        sel_effective = sel_pin;
        groups_used   = -1;
        if (first > last || first >= MAX_LOG || last >= MAX_LOG) begin
            fail($sformatf("%s: no discharges logged (%0d to %0d)", label, first, last));
            return;
        end
        if (legs_log[first] != thermometer(sel_pin))
            fail($sformatf("%s: legs %b at the first discharge, sel %0d", label, legs_log[first], sel_pin));

        // first discharge again on a narrower stack
        if (n1_min > 0 && sel_pin > 0 && !(first == last && flagged) && count_log[first] < n1_min) begin
            sel_effective = sel_pin - expected_shift(count_log[first], n1_min, sel_pin);
            start_index   = first + 1;
            if (code_log[start_index] != r || phase_log[start_index] != phase_log[first])
                fail($sformatf("%s: the repeated first discharge has code %0d, tap %0d", label,
                               code_log[start_index], phase_log[start_index]));
        end

        groups = automatic_groups ? expected_groups(count_log[start_index], target_count) : log2;
        groups_used = groups;
        expected_total = 12 << groups;
        sums  = '{0, 0, 0};
        codes = '{0, 0, 0};
        ended = 1'b0;
        for (int n = 0; n < expected_total; n++) begin
            index = start_index + n;
            if (index > last) begin
                fail($sformatf("%s: %0d discharges, %0d expected", label, n, expected_total));
                break;
            end
            q    = n / 3;
            slot = expected_slot(n);
            if (code_log[index] != expected_code(r, n))
                fail($sformatf("%s discharge %0d: code %0d, %0d expected", label, n, code_log[index],
                               expected_code(r, n)));
            if (role_log[index] != (q / 4) % 2)
                fail($sformatf("%s discharge %0d: role %0d in group %0d", label, n, role_log[index], q / 4));
            if (phase_log[index] != expected_tap(q, groups, low, span))
                fail($sformatf("%s discharge %0d: tap %0d, %0d expected (i = %0d, taps %0d + %0d)", label, n,
                               phase_log[index], expected_tap(q, groups, low, span), groups, low, span));
            if (legs_log[index] != thermometer(sel_effective))
                fail($sformatf("%s discharge %0d: legs %b, effective select %0d", label, n, legs_log[index],
                               sel_effective));
            if (overflow_log[index] || no_crossing_log[index]) begin
                if (index != last || overflow_log[index] != step_overflow
                    || no_crossing_log[index] != step_no_crossing)
                    fail($sformatf("%s discharge %0d: flags %b%b, step flags %b%b", label, n, overflow_log[index],
                                   no_crossing_log[index], step_overflow, step_no_crossing));
                ended = 1'b1;
                break;
            end
            sums[slot]  += count_log[index];
            codes[slot] += code_log[index];
        end

        if (flagged && !ended) fail($sformatf("%s: step flags %b%b without a flagged discharge", label,
                                              step_overflow, step_no_crossing));
        if (!flagged && last != start_index + expected_total - 1)
            fail($sformatf("%s: %0d discharges logged, %0d expected", label, last - start_index + 1, expected_total));
        if (sums[0] != sum1 || sums[1] != sum2 || sums[2] != sum3)
            fail($sformatf("%s: sums %0d %0d %0d, counts add to %0d %0d %0d", label, sum1, sum2, sum3,
                           sums[0], sums[1], sums[2]));
        if (!flagged && (codes[0] != longint'(4 * r) << groups || codes[1] != longint'(3 * r) << groups
                         || codes[2] != longint'(2 * r) << groups))
            fail($sformatf("%s: code sums %0d %0d %0d over %0d groups", label, codes[0], codes[1], codes[2],
                           1 << groups));
    endtask

endmodule
