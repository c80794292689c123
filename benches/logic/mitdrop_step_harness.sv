`timescale 1ns / 1ps

// mitdrop_step with the sequencer's handshake played by the bench
module mitdrop_step_harness
    import mitdrop_bench_pkg::*;
#(
    parameter int TARGET_COUNT = 2 ** 17,
    parameter int N1_MIN = 0,
    parameter int MAX_LOG = 6200
) (
    input logic clk,
    input logic rst_n
);

    logic        start = 1'b0;
    logic [9:0]  r = '0;
    logic [3:0]  group_log2 = '0;
    logic        group_auto = 1'b0;
    logic [2:0]  sel = '0;
    logic [8:0]  tap_low = '0;
    logic [8:0]  tap_span = '0;
    logic [15:0] count = '0;
    logic        seq_busy = 1'b0, seq_done = 1'b0, seq_overflow = 1'b0, seq_no_crossing = 1'b0;
    logic        seq_start, role;
    logic [9:0]  code;
    logic [8:0]  tap;
    logic [2:0]  sel_effective;
    logic [25:0] n1, n2, n3;
    logic        done, overflow, no_crossing;

    mitdrop_step #(.TARGET_COUNT(TARGET_COUNT), .N1_MIN(N1_MIN)) step (
        .clk,
        .rst_n,
        .start,
        .abort (1'b0),
        .r,
        .group_log2,
        .group_auto,
        .sel,
        .tap_low,
        .tap_span,
        .count,
        .seq_busy,
        .seq_done,
        .seq_overflow,
        .seq_no_crossing,
        .seq_start,
        .code,
        .tap,
        .role,
        .sel_effective,
        .n1,
        .n2,
        .n3,
        .done,
        .overflow,
        .no_crossing
    );

    // the first discharge of a step counts first_count and every other one count_base plus its code,
    // doubled for each step by which the stack was narrowed.
    int first_count = 1000;
    int count_base = 500;
    int overflow_at = -1;
    int no_crossing_at = -1;

    int discharges = 0;
    int code_log[MAX_LOG];
    int tap_log[MAX_LOG];
    bit role_log[MAX_LOG];
    int sel_log[MAX_LOG];
    int count_log[MAX_LOG];

    always @(negedge clk)
        if (seq_start === 1'b1) begin
            int value;
            seq_busy = 1'b1;
            value = discharges == 0 || (discharges == 1 && sel_effective != sel) ? first_count
                    : count_base + int'(code);
            value = value << (int'(sel) - int'(sel_effective));
            if (value > 65535) value = 65535;
            if (discharges < MAX_LOG) begin
                code_log[discharges]  = code;
                tap_log[discharges]   = tap;
                role_log[discharges]  = role;
                sel_log[discharges]   = sel_effective;
                count_log[discharges] = value;
            end
            @(negedge clk);
            @(negedge clk);
            count           = 16'(value);
            seq_overflow    = discharges == overflow_at;
            seq_no_crossing = discharges == no_crossing_at;
            seq_done        = 1'b1;
            discharges++;
            @(negedge clk);
            seq_done = 1'b0;
            seq_busy = 1'b0;
        end

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL step unit at %0.1f ns: %s", $realtime, message);
    endtask

    // the step just run, against its log
    task automatic check(input string label, input int r_value, input int log2, input bit automatic_groups,
                         input int sel_value, input int low, input int span);
        int     start_index, sel_expected, groups, expected_total, index, slot, q, last;
        bit     flagged;
        longint sums[3];

        last = discharges - 1;
        start_index  = 0;
        sel_expected = sel_value;
        if (discharges == 0 || discharges > MAX_LOG) begin
            fail($sformatf("%s: %0d discharges", label, discharges));
            return;
        end
        if (sel_log[0] != sel_value) fail($sformatf("%s: select %0d at the first discharge", label, sel_log[0]));
        if (N1_MIN > 0 && sel_value > 0 && overflow_at != 0 && no_crossing_at != 0 && count_log[0] < N1_MIN) begin
            sel_expected = sel_value - expected_shift(count_log[0], N1_MIN, sel_value);
            start_index  = 1;
            if (code_log[1] != r_value || tap_log[1] != tap_log[0])
                fail($sformatf("%s: repeated first discharge at code %0d, tap %0d", label, code_log[1], tap_log[1]));
        end

        groups = automatic_groups ? expected_groups(count_log[start_index], TARGET_COUNT) : log2;
        expected_total = 12 << groups;
        flagged = overflow_at >= 0 || no_crossing_at >= 0;
        sums = '{0, 0, 0};
        for (int n = 0; n < expected_total; n++) begin
            index = start_index + n;
            if (index > last) begin
                if (!flagged) fail($sformatf("%s: %0d discharges, %0d expected", label, n, expected_total));
                break;
            end
            q    = n / 3;
            slot = expected_slot(n);
            if (code_log[index] != expected_code(r_value, n))
                fail($sformatf("%s discharge %0d: code %0d, %0d expected", label, n, code_log[index],
                               expected_code(r_value, n)));
            if (role_log[index] != (q / 4) % 2)
                fail($sformatf("%s discharge %0d: role %0d in group %0d", label, n, role_log[index], q / 4));
            if (tap_log[index] != expected_tap(q, groups, low, span))
                fail($sformatf("%s discharge %0d: tap %0d, %0d expected", label, n, tap_log[index],
                               expected_tap(q, groups, low, span)));
            if (sel_log[index] != sel_expected)
                fail($sformatf("%s discharge %0d: select %0d, %0d expected", label, n, sel_log[index], sel_expected));
            if (index == overflow_at || index == no_crossing_at) break;
            sums[slot] += count_log[index];
        end

        if (flagged) begin
            if (last != (overflow_at >= 0 ? overflow_at : no_crossing_at))
                fail($sformatf("%s: %0d discharges before the flag", label, discharges));
            if (overflow !== (overflow_at >= 0) || no_crossing !== (no_crossing_at >= 0))
                fail($sformatf("%s: step flags %b%b", label, overflow, no_crossing));
        end else if (overflow !== 1'b0 || no_crossing !== 1'b0 || last != start_index + expected_total - 1)
            fail($sformatf("%s: flags %b%b, %0d discharges", label, overflow, no_crossing, discharges));
        if (n1 != sums[0] || n2 != sums[1] || n3 != sums[2])
            fail($sformatf("%s: sums %0d %0d %0d, counts add to %0d %0d %0d", label, n1, n2, n3,
                           sums[0], sums[1], sums[2]));
    endtask

    task automatic run(input int r_value, input int log2, input bit automatic_groups, input int sel_value,
                       input int low, input int span, output bit finished);
        @(negedge clk);
        discharges = 0;
        r          = 10'(r_value);
        group_log2 = 4'(log2);
        group_auto = automatic_groups;
        sel        = 3'(sel_value);
        tap_low    = 9'(low);
        tap_span   = 9'(span);
        start      = 1'b1;
        @(negedge clk);
        start = 1'b0;
        finished = 1'b0;
        fork : wait_done
            begin
                @(posedge done);
                finished = 1'b1;
            end
            repeat (8 * 12 * 2048 + 100) @(negedge clk);
        join_any
        disable wait_done;
        @(negedge clk);
    endtask

endmodule
