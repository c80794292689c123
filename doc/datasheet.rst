mitdrop datasheet
=================

mitdrop produces a 10-bit number r such that Vr = r·VDD/1024 is a fixed multiple of kT/q. It runs from the unregulated rail (1.62 to 1.98 V) from 0 to 70 C. This sheet covers the analog core and the logic of one search step, which are built. The DAC and the stack are drawn. The search controller, the test mode and the real-number model are not built yet.

Operation
---------

A discharge starts with 16 clocks of reset, in which both DAC capacitors are grounded and the node, with every leg and mid node of the stack, is cleared to ground. Ten bits follow, LSB first, 16 clocks each: the sampling capacitor is set to VDD or ground for 7 clocks, and after one clock with every switch open it shares its charge with the accumulating capacitor for 7 clocks. C1 samples and C2 accumulates while swap is low, and the two trade roles while swap is high. After the last bit both hold code·VDD/1024. clr falls, and one clock later conn rises, delayed in the core by one of 16 inverter taps that the logic chooses per repeat (conn_d), and joins the accumulating capacitor to the node through its own conn switch. The legs of the stack stay off for 16 more clocks, so the node holds its start while the detector follows it, and then discharge it. The counter starts on the clock edge that issues conn and stops at the first synchronised falling det after det has been seen high, so the 16 clocks are common to every count. A discharge in which det is not high within T_arm clocks (64, which is 4 us) ends as no crossing, and a count that reaches 65535 ends as overflow.

A step is a group of four repeats (j = 0 to 3) of three discharges at m1 = r, m2 = floor((3r + j)/4) and m3 = floor((2r + j)/4), so that the codes of a group sum to exactly 4r, 3r and 2r. Each repeat takes the next phase tap. The counts are summed in 26-bit accumulators N1, N2 and N3, and the step's ratio is (N1 - N2)/(N1 - N3).

The stack width is 2^sel units, where leg k of the stack is enabled while k <= sel and the discharge runs. Legs 0 to 4 connect through a pfet whose gate is driven to vss, and legs 5 to 7 through an nfet whose gate is driven to vdd, so that the legs in use when cold and the legs left off when hot load the node the same at every supply. The select is set per die at 1.8 V and 35 C so that the crossing at code 512 lies nearest 125 us. A unit is three pfet_01v8 of W = 0.5 um and L = 0.15 um in parallel, in series with three more, each group in its own n-well with its body on its own source. The threshold is vdd/10.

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

The figures are from the schematic netlists with estimated wire loads, from the CI run of 2026-12-21 (``signoff run signoff/mitdrop.toml``) unless another command is named. The CPU times were taken with eight runs sharing eight cores. No block is drawn yet.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - counter ratio against crossing-time ratio, one group
     - 0.077%
     - 0.075%
     - 0.34%
     - 1%
   * - analog current over the step
     - 2.39 uA
     - 1.92 uA
     - 4.08 uA
     - 8 uA at tt
   * - select chosen by the step bench
     - 4
     - 7
     - 0
     -
   * - charge-sharing gain g at conn
     - 0.960
     - 0.895
     - 0.978
     -
   * - span of the 16 phase taps
     - 1.55 clocks
     - 2.32 clocks
     - 1.17 clocks
     - at least 1 clock
   * - bias start from a 10 us ramp
     - 8.05 us
     - 9.04 us
     - 5.90 us
     - 15 us
   * - idle current of bias, detector and divider
     - 2.09 uA
     - 1.72 uA
     - 2.66 uA
     -
   * - ngspice CPU time of the step, per 1000 clocks
     - 14.2 s
     - 5.3 s
     - 30 s
     -
   * - crossing at code 512, 70 C and 1.98 V
     - 13.5 us
     - 14.1 us
     - 29.1 us
     - 25 us to 4 ms

At tt, the ratio at 1.62 V agrees with that at 1.98 V within 1.85% (limit 3%), with r = 464 and 380 so that r·VDD agrees within 0.7 mV. The detector's offset sigma is 2.02 mV over 50 seeds at tt (limit 3 mV), and its rise from a cleared input at 70 mV of overdrive is 0.15 us at every corner (0.16 us at ss_cold with 60 mV), against T_arm of 4 us.

The DAC's largest DNL at the major carries is 0.55 LSB over 30 mismatch seeds at tt (limit 1 LSB), and its C1 to C2 ratio error lies within -0.029% and 0.057% (sigma 0.024%).

The detector's noise has not been estimated yet.
