mitdrop datasheet
=================

mitdrop produces a 10-bit number r such that Vr = r·VDD/1024 is a fixed multiple of kT/q. It runs from the unregulated rail (1.62 to 1.98 V) from 0 to 70 C. This sheet covers the analog core and the logic of one search step, which are built. The search controller, the test mode, the real-number model and the layout are not built yet.

Operation
---------

A discharge starts with 16 clocks of reset, in which both DAC capacitors are grounded and the stack side of the conn switch, with every mid node of the stack, is cleared to ground. Ten bits follow, LSB first, 16 clocks each: C1 is set to VDD or ground for 7 clocks, and after one clock with both switches open it shares its charge with C2 for 7 clocks. After the last bit vdis holds code·VDD/1024. clr falls, and one clock later conn rises, delayed in the core by one of 16 inverter taps that the logic chooses per repeat. The counter starts on the clock edge that issues conn and stops at the first synchronised falling det after det has been seen high. A discharge in which det is not high within T_arm clocks (64, which is 4 us) ends as no crossing, and a count that reaches 65535 ends as overflow.

A step is a group of four repeats (j = 0 to 3) of three discharges at m1 = r, m2 = floor((3r + j)/4) and m3 = floor((2r + j)/4), so that the codes of a group sum to exactly 4r, 3r and 2r. Each repeat takes the next phase tap. The counts are summed in 26-bit accumulators N1, N2 and N3, and the step's ratio is (N1 - N2)/(N1 - N3).

The stack width is 2^sel units, where leg k of the stack is enabled while k <= sel. The select is set per die at 1.8 V and 35 C so that the crossing at code 512 lies nearest 125 us. A unit is three pfet_01v8 of W = 0.5 um and L = 0.15 um in parallel, in series with three more, each group in its own n-well with its body on its own source. The threshold is vdd/10.

Core pins
---------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - the unregulated rail, 1.62 to 1.98 V
   * - rst
     - in
     - grounds both DAC capacitors
   * - set, bit
     - in
     - sets C1 to VDD (bit high) or ground (bit low)
   * - share
     - in
     - joins C1 and C2
   * - clr
     - in
     - clears the stack side and every mid node to ground
   * - conn
     - in
     - connects C2 to the stack, after the phase tap
   * - phase[3:0]
     - in
     - phase tap of conn
   * - leg_en[7:0]
     - in
     - stack legs, a thermometer of sel
   * - det
     - out
     - high while the stack node is above the threshold

Every core input passes through two of the core's own inverters on vdd.

Logic of a step
---------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - clk
     - in
     - 1
     - 16 MHz clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, low
   * - start
     - in
     - 1
     - starts a step
   * - r
     - in
     - 10
     - the step's code
   * - group_log2
     - in
     - 3
     - 2^group_log2 groups of four repeats
   * - sel
     - in
     - 3
     - stack width
   * - det
     - in
     - 1
     - from the core, synchronised by two flops
   * - n1, n2, n3
     - out
     - 26
     - accumulated counts
   * - count
     - out
     - 16
     - count of the last discharge
   * - busy, done
     - out
     - 1, 1
     - step running, one-clock pulse at its end
   * - overflow, no_crossing
     - out
     - 1, 1
     - the step ended on a saturated count or on a discharge with no crossing

Figures
-------

FIGURES_TABLE
