`timescale 1ns / 1ps

// Real-number model of mitdrop_core. A bench sets vdd at any time, and either calls load() with a
// parameter file written by benches/model.tcl or sets temperature and calls defaults(), which fills
// the tables from the subthreshold equation. set_taps() gives every supply one tap table, and
// time_scale stretches every discharge. Times are in ns, voltages in V.
module mitdrop_core_model (
    input  logic       rst,
    input  logic       set,
    input  logic       dac_bit,
    input  logic       share,
    input  logic       swap,
    input  logic       clr,
    input  logic       conn,
    input  logic       run,
    input  logic [8:0] phase,
    input  logic [7:0] leg_en,
    output logic       det,
    output logic       run_d
);

    localparam int SUPPLIES = 3;
    localparam int GRID = 512;
    localparam int CODES = 1024;
    localparam int MAGIC = 7302;
    localparam int POINTS = 5;

    real vdd = 1.8;
    real temperature = 27.0;

    // per supply
    real supply [SUPPLIES];
    real threshold [SUPPLIES];      // vth / vdd
    real det_delay [SUPPLIES];      // crossing to det falling
    real det_rise [SUPPLIES];       // conn to det rising
    real insertion [SUPPLIES];      // run to run_d at tap 0
    real tap [SUPPLIES];            // delay of one tap
    real table_units [SUPPLIES];    // stack units enabled in the table run

    // starts recorded on transistors, highest first, as fractions of vdd, and how far below each
    // start the settled trajectory lies that gives its crossing time, V
    real recorded [SUPPLIES][POINTS];
    real drop [SUPPLIES][POINTS];

    // settled node trajectory after the legs start: time at which v/vdd passes each grid point,
    // negative above the level where the legs' mid nodes have settled
    real grid_low, grid_high;
    real tau [SUPPLIES][GRID];

    // start after conn as a fraction of vdd, by supply, role and code
    real start [SUPPLIES][2][CODES];

    // bench switches that isolate one term of the budget
    bit ideal_dac = 0;        // starts exactly code / 1024 times the gain at code 512
    bit fixed_node = 0;       // the mid supply's node at every supply
    real time_scale = 1.0;    // scales every discharge, for overflow cases

    // three-point Lagrange interpolation in vdd
    function automatic real across(input real v, input real q0, input real q1, input real q2);
        real a, b, c;
        a = supply[0];
        b = supply[1];
        c = supply[2];
        return q0 * (v - b) * (v - c) / ((a - b) * (a - c))
             + q1 * (v - a) * (v - c) / ((b - a) * (b - c))
             + q2 * (v - a) * (v - b) / ((c - a) * (c - b));
    endfunction

    // time on one supply's trajectory at fraction u, linear between grid points
    function automatic real tau_at(input int s, input real u);
        real position, fraction;
        int k;
        position = (u - grid_low) / (grid_high - grid_low) * (GRID - 1);
        k = int'($floor(position));
        if (k < 0) k = 0;
        if (k > GRID - 2) k = GRID - 2;
        fraction = position - k;
        return tau[s][k] * (1.0 - fraction) + tau[s][k + 1] * fraction;
    endfunction

    // a node free of the supply follows the mid supply's trajectory in volts
    function automatic real trajectory(input real v, input real u);
        if (fixed_node) return tau_at(1, u * v / supply[1]);
        return across(v, tau_at(0, u), tau_at(1, u), tau_at(2, u));
    endfunction

    function automatic real start_fraction(input int code, input int role, input real v);
        if (ideal_dac) return code / 1024.0 * across(v, start[0][0][512], start[1][0][512], start[2][0][512]) * 2.0;
        return across(v, start[0][role][code], start[1][role][code], start[2][role][code]);
    endfunction

    function automatic real threshold_at(input real v);
        return across(v, threshold[0], threshold[1], threshold[2]);
    endfunction

    // step at the legs' start on one supply's table: monotone cubic through the recorded starts,
    // straight beyond them
    real slope [SUPPLIES][POINTS];

    task automatic set_slopes();
        for (int s = 0; s < SUPPLIES; s++) begin
            real secant [POINTS - 1];
            for (int i = 0; i < POINTS - 1; i++)
                secant[i] = (drop[s][i + 1] - drop[s][i]) / (recorded[s][i + 1] - recorded[s][i]);
            slope[s][0] = secant[0];
            slope[s][POINTS - 1] = secant[POINTS - 2];
            for (int i = 1; i < POINTS - 1; i++) begin
                real left, right;
                left = recorded[s][i] - recorded[s][i - 1];
                right = recorded[s][i + 1] - recorded[s][i];
                if (secant[i - 1] * secant[i] <= 0.0) slope[s][i] = 0.0;
                else slope[s][i] = 3.0 * (left + right)
                                   / ((2.0 * right + left) / secant[i - 1] + (right + 2.0 * left) / secant[i]);
            end
        end
    endtask

    function automatic real drop_at(input int s, input real u);
        real h, t;
        if (u >= recorded[s][0]) return drop[s][0] + slope[s][0] * (u - recorded[s][0]);
        if (u <= recorded[s][POINTS - 1])
            return drop[s][POINTS - 1] + slope[s][POINTS - 1] * (u - recorded[s][POINTS - 1]);
        for (int i = 0; i < POINTS - 1; i++)
            if (u <= recorded[s][i] && u >= recorded[s][i + 1]) begin
                h = recorded[s][i + 1] - recorded[s][i];
                t = (u - recorded[s][i]) / h;
                return (2.0 * t ** 3 - 3.0 * t ** 2 + 1.0) * drop[s][i] + (t ** 3 - 2.0 * t ** 2 + t) * h * slope[s][i]
                     + (3.0 * t ** 2 - 2.0 * t ** 3) * drop[s][i + 1] + (t ** 3 - t ** 2) * h * slope[s][i + 1];
            end
        return drop[s][POINTS - 1];
    endfunction

    function automatic real units_of(input logic [7:0] legs);
        real units = 0.0;
        for (int k = 0; k < 8; k++)
            if (legs[k]) units += k == 0 ? 1.0 : 2.0 ** (k - 1);
        return units;
    endfunction

    // time from the legs' start to the threshold crossing: negative for a start below the
    // threshold, zero where the step at the legs' start takes the node below it
    function automatic real discharge_ns(input int code, input int role, input real units, input real v);
        real u_start, u_threshold, scale;
        u_start = start_fraction(code, role, v);
        u_threshold = threshold_at(v);
        if (u_start <= u_threshold || units <= 0.0) return -1.0;
        u_start -= across(v, drop_at(0, u_start), drop_at(1, u_start), drop_at(2, u_start)) / v;
        if (u_start <= u_threshold) return 0.0;
        scale = across(v, table_units[0], table_units[1], table_units[2]) / units;
        return (trajectory(v, u_threshold) - trajectory(v, u_start)) * scale * time_scale;
    endfunction

    function automatic real tap_delay_ns(input int number, input real v);
        return across(v, insertion[0], insertion[1], insertion[2]) + number * across(v, tap[0], tap[1], tap[2]);
    endfunction

    // default parameters: I = I0 exp(V/Vs) into 2 pF
    task automatic defaults();
        real vs, current, capacitance, v_top;
        vs = 0.0745 * (temperature + 273.15) / 300.15;
        current = 120e-12 * 16.0 * $exp((temperature - 35.0) / 14.0);
        capacitance = 2.2e-12;
        grid_low = 0.08;
        grid_high = 0.60;
        for (int s = 0; s < SUPPLIES; s++) begin
            supply[s] = 1.62 + 0.18 * s;
            threshold[s] = 0.1;
            det_delay[s] = 400.0;
            det_rise[s] = 300.0;
            insertion[s] = 4.0;
            tap[s] = 0.5;
            table_units[s] = 16.0;
            for (int i = 0; i < POINTS; i++) begin
                recorded[s][i] = 0.5 - 0.08 * i;
                drop[s][i] = 0.0;
            end
            v_top = grid_high * supply[s];
            for (int k = 0; k < GRID; k++) begin
                real v;
                v = supply[s] * (grid_low + (grid_high - grid_low) * k / (GRID - 1));
                tau[s][k] = 1e9 * capacitance * vs * $exp(0.18 / vs) / current
                            * ($exp(-v / vs) - $exp(-v_top / vs));
            end
            for (int role = 0; role < 2; role++)
                for (int code = 0; code < CODES; code++)
                    start[s][role][code] = 0.9 * code / 1024.0;
        end
        set_slopes();
    endtask

    task automatic set_taps(input real insertion_ns, input real tap_ns);
        for (int s = 0; s < SUPPLIES; s++) begin
            insertion[s] = insertion_ns;
            tap[s] = tap_ns;
        end
    endtask

    // parameter file: numbers only, in the order benches/model.tcl writes them
    task automatic load(input string path);
        int fd, count, magic;
        real values [7 + 2 * POINTS];
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "mitdrop_core_model: cannot open %s", path);
        count = $fscanf(fd, "%d", magic);
        if (count != 1 || magic != MAGIC) $fatal(1, "mitdrop_core_model: %s is not a parameter file", path);
        for (int s = 0; s < SUPPLIES; s++) begin
            for (int k = 0; k < 7 + 2 * POINTS; k++) begin
                if ($fscanf(fd, "%f", value) != 1) $fatal(1, "mitdrop_core_model: %s: supply %0d is short", path, s);
                values[k] = value;
            end
            supply[s] = values[0];
            threshold[s] = values[1];
            det_delay[s] = values[2];
            det_rise[s] = values[3];
            insertion[s] = values[4];
            tap[s] = values[5];
            table_units[s] = values[6];
            for (int i = 0; i < POINTS; i++) begin
                recorded[s][i] = values[7 + i];
                drop[s][i] = values[7 + POINTS + i];
            end
        end
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "mitdrop_core_model: %s: no grid", path);
        grid_low = value;
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "mitdrop_core_model: %s: no grid", path);
        grid_high = value;
        for (int s = 0; s < SUPPLIES; s++)
            for (int k = 0; k < GRID; k++) begin
                if ($fscanf(fd, "%f", value) != 1) $fatal(1, "mitdrop_core_model: %s: trajectory %0d short", path, s);
                tau[s][k] = value;
            end
        for (int s = 0; s < SUPPLIES; s++)
            for (int role = 0; role < 2; role++)
                for (int code = 0; code < CODES; code++) begin
                    if ($fscanf(fd, "%f", value) != 1)
                        $fatal(1, "mitdrop_core_model: %s: starts %0d/%0d short", path, s, role);
                    start[s][role][code] = value;
                end
        count = $fscanf(fd, "%d", magic);
        if (count != 1 || magic != MAGIC) $fatal(1, "mitdrop_core_model: %s does not end where expected", path);
        $fclose(fd);
        set_slopes();
    endtask

    initial defaults();

    // serial DAC: bits arrive LSB first, one a set pulse
    logic [9:0] code;
    int bits;
    always @(posedge rst or negedge set)
        if (rst) begin
            code = '0;
            bits = 0;
        end else begin
            code = {dac_bit, code[9:1]};
            bits++;
        end

    // node, detector and phase line
    real node = 0.0;
    int generation = 0;
    logic legs_on;
    assign legs_on = run_d && |leg_en;

    task automatic delay_run(input real delay, input int mine);
        #(delay);
        if (mine == generation && run) run_d = 1'b1;
    endtask

    task automatic rise_det(input real delay, input int mine);
        #(delay);
        if (mine == generation) det = 1'b1;
    endtask

    task automatic fall_det(input real delay, input int mine);
        #(delay);
        if (mine == generation) begin
            node = threshold_at(vdd) * vdd;
            det = 1'b0;
        end
    endtask

    initial begin
        run_d = 1'b0;
        det = 1'b0;
    end

    always @(posedge run)
        fork
            delay_run(tap_delay_ns(int'(phase), vdd), generation);
        join_none

    always @(negedge run) run_d = 1'b0;

    always @(posedge clr or posedge rst) begin
        generation++;
        node = 0.0;
        det = 1'b0;
    end

    always @(posedge conn)
        if (!clr && bits == 10) begin
            node = start_fraction(int'(code), int'(swap), vdd) * vdd;
            if (node > threshold_at(vdd) * vdd)
                fork
                    rise_det(across(vdd, det_rise[0], det_rise[1], det_rise[2]), generation);
                join_none
        end

    // the crossing is worked out once, at the legs' start; a node that the step takes below the
    // threshold trips the detector as fast as a rise does
    always @(posedge legs_on) begin
        real delay;
        delay = discharge_ns(int'(code), int'(swap), units_of(leg_en), vdd);
        if (delay > 0.0 && !clr && bits == 10)
            fork
                fall_det(delay + across(vdd, det_delay[0], det_delay[1], det_delay[2]), generation);
            join_none
        else if (delay == 0.0 && !clr && bits == 10)
            fork
                fall_det(across(vdd, det_rise[0], det_rise[1], det_rise[2]), generation);
            join_none
    end

endmodule
