mitdrop datasheet
=================

mitdrop produces a 10-bit number r such that Vr = r·VDD/1024 is a fixed multiple of kT/q. It runs from the unregulated rail (1.62 to 1.98 V) from 0 to 70 C. This sheet covers the analog core and the logic of one search step, which are built. The DAC and the stack are drawn. The search controller, the test mode and the real-number model are not built yet.

Operation
---------

A discharge starts with 16 clocks of reset, in which both DAC capacitors are grounded and the node, with every leg and mid node of the stack, is cleared to ground. Ten bits follow, LSB first, 16 clocks each: the sampling capacitor is set to VDD or ground for 7 clocks, and after one clock with every switch open it shares its charge with the accumulating capacitor for 7 clocks. C1 samples and C2 accumulates while swap is low, and the two trade roles while swap is high. After the last bit both hold code·VDD/1024. clr falls, and one clock later conn rises, delayed in the core by one of 16 inverter taps that the logic chooses per repeat (conn_d), and joins the accumulating capacitor to the node through its own conn switch. The legs of the stack stay off for 16 more clocks, so the node holds its start while the detector follows it, and then discharge it. The counter starts on the clock edge that issues conn and stops at the first synchronised falling det after det has been seen high, so the 16 clocks are common to every count. A discharge in which det is not high within T_arm clocks (64, which is 4 us) ends as no crossing, and a count that reaches 65535 ends as overflow.

A step is a group of four repeats (j = 0 to 3) of three discharges at m1 = r, m2 = floor((3r + j)/4) and m3 = floor((2r + j)/4), so that the codes of a group sum to exactly 4r, 3r and 2r. Each repeat takes the next phase tap. The counts are summed in 26-bit accumulators N1, N2 and N3, and the step's ratio is (N1 - N2)/(N1 - N3).

The stack width is 2^sel units, where leg k of the stack is enabled while k <= sel and the discharge runs. Every leg connects through a pfet switch (W = 0.5 um a unit, its n-well on the node) whose gate inverter runs on a local rail vg of about 1.1 V, made from one unit of the bias current and two nfet diodes, so that the switch edges put the same charge on the node at every supply. The select is set per die at 1.8 V and 35 C so that the crossing at code 512 lies nearest 125 us. A unit is three pfet_01v8 of W = 0.5 um and L = 0.15 um in parallel, in series with three more, each group in its own n-well with its body on its own source. The threshold is vdd/10.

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
     - sets the sampling capacitor to VDD (bit high) or ground (bit low)
   * - share
     - in
     - joins C1 and C2
   * - swap
     - in
     - low: C1 samples and C2 accumulates; high: the other way
   * - clr
     - in
     - clears the node and every leg and mid node to ground
   * - conn
     - in
     - connects the accumulating capacitor to the node, after the phase tap
   * - phase[3:0]
     - in
     - phase tap of conn
   * - leg_en[7:0]
     - in
     - stack legs, a thermometer of sel while the discharge runs
   * - det
     - out
     - high while the node is above the threshold
   * - conn_d
     - out
     - conn after the phase tap, for the logic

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
   * - rst, set, dac_bit, share, clr, conn, phase, leg_en
     - out
     - 1 to 8
     - core drive; leg_en is the thermometer of sel from 16 clocks after conn to the end of the discharge
   * - swap
     - out
     - 1
     - the DAC roles, the parity of the group, moved only while rst is high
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

The figures are from the CI run of 2026-12-22 at commit d949b09 on a clean clone (``signoff run signoff/mitdrop.toml``), in which the DAC and the stack are extracted from their layouts (capacitance only) and the other leaves are schematics with estimated wire loads. At ss_cold a step needs about 420,000 clocks, more than the step bench simulates.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - counter ratio against crossing-time ratio, one group
     - 0.015%
     - not simulated
     - 0.002%
     - 1%
   * - analog current over the step
     - 2.72 uA
     - not simulated
     - 4.81 uA
     - 8 uA at tt
   * - charge-sharing gain g at conn
     - 0.869
     - not simulated
     - 0.851
     -
   * - span of the 16 phase taps
     - 1.55 clocks
     - 2.32 clocks
     - 1.17 clocks
     - at least 1 clock
   * - bias start from a 10 us ramp
     - 7.80 us
     - 9.06 us
     - 5.41 us
     - 15 us
   * - select set at 1.8 V and 35 C (cross bench)
     - 4
     - 7
     - 2
     -
   * - crossing at code 512, 70 C and 1.98 V
     - 19.3 us
     - 10.6 us
     - 21.4 us
     - 25 us to 4 ms
   * - crossing at code 512, 0 C and 1.62 V
     - 2170 us
     - 2252 us
     - 1314 us
     - 25 us to 4 ms
   * - DAC DNL at the major carries, worst of 30 seeds
     - 0.68 LSB
     - 0.65 LSB
     - 0.70 LSB
     - 1 LSB
   * - node ratio change through S, worse role (node bench, study netlists of the same devices, schematic)
     - 0.137 %/V
     - 0.075 %/V
     - 0.109 %/V
     - 0.35 %/V

The detector's offset sigma is 2.03 mV over 50 seeds at tt (limit 3 mV). The DAC's C1 to C2 ratio error lies between -0.02% and 0.17% over the seeds and the two roles, and the roles trade on alternate groups so that it cancels to first order in the accumulated counts.

The detector's noise has not been estimated yet.
