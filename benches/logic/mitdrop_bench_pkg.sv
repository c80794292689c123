`timescale 1ns / 1ps

package mitdrop_bench_pkg;

    // legs of a select, thermometer coded
    function automatic int thermometer(input int sel);
        return (1 << (sel + 1)) - 1;
    endfunction

    function automatic int units(input int legs);
        int total = 0;
        for (int k = 0; k < 8; k++)
            if (legs & (1 << k)) total += k == 0 ? 1 : 1 << (k - 1);
        return total;
    endfunction

    // groups 2^i of a step from its first n1
    function automatic int expected_groups(input longint first_count, input longint target_count);
        for (int i = 1; i <= 9; i++)
            if ((first_count << (i + 2)) >= target_count) return i;
        return 9;
    endfunction

    // binary steps by which a short first n1 narrows the stack
    function automatic int expected_shift(input longint first_count, input int n1_min, input int sel);
        for (int s = 1; s < sel; s++)
            if ((first_count << s) >= n1_min) return s;
        return sel;
    endfunction

    // slot of discharge n, odd repeats in reverse order
    function automatic int expected_slot(input int n);
        int q, k;
        q = n / 3;
        k = n % 3;
        return q % 2 == 1 ? 2 - k : k;
    endfunction

    function automatic int expected_code(input int r, input int n);
        int j;
        j = (n / 3) % 4;
        case (expected_slot(n))
            0:       return r;
            1:       return (3 * r + j) / 4;
            default: return (2 * r + j) / 4;
        endcase
    endfunction

    // tap of repeat q = 4g + j, at (bitrev_i(g) + j/4) / 2^i of a clock
    function automatic int expected_tap(input int q, input int log2, input int low, input int span);
        int  g, reversed;
        real fraction;
        g = q / 4;
        reversed = 0;
        for (int k = 0; k < log2; k++)
            if (g & (1 << k)) reversed |= 1 << (log2 - 1 - k);
        fraction = (reversed + (q % 4) / 4.0) / (2.0 ** log2);
        return low + $rtoi($floor(fraction * span + 0.5));
    endfunction

    // the first tap whose delay reaches a multiple of the clock
    function automatic int first_tap_past(input real insertion_ns, input real tap_ns, input real limit_ns);
        for (int k = 0; k < 512; k++)
            if (insertion_ns + k * tap_ns >= limit_ns) return k;
        return 511;
    endfunction

endpackage
