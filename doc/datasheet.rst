mitdrop datasheet
=================

mitdrop is a virtual voltage reference for SKY130. It produces a 10-bit number r such that Vr = r·VDD/1024 is a fixed multiple of kT/q, from an unregulated rail of 1.62 to 1.98 V and from 0 to 70 C. A serial charge-redistribution DAC charges a node to a code times VDD/1024, a stack of diode-connected pfet_01v8 pairs discharges it in subthreshold, and a detector stops a 16 MHz counter when the node falls through VDD/10. Three discharges at codes r, 3r/4 and r/2 give the ratio (n1 - n2)/(n1 - n3), which depends only on Vr/Vs, and a successive approximation drives r until the ratio meets the trim target. The technique is that of "A Digital-Based Virtual Voltage Reference" (IEEE Transactions on Circuits and Systems I, 2015), Section III.C, with the capacitor and diode-stack discharge of "Design and silicon implementation of virtual voltage reference circuits" (master's thesis, Politecnico di Torino, 2022), Sections 3.2 and 3.3.

The macro consists of the analog core mitdrop_core (six xschem leaves joined in SPICE, with the DAC and the stack drawn in Magic) and the synthesisable logic mitdrop_logic. A real-number SystemVerilog model, mitdrop_core_model, has the core's ports.

Operation
---------

A discharge starts with 16 clocks of reset, in which both DAC capacitors are grounded and the node, with every leg and mid node of the stack, is cleared to ground. Ten bits follow, LSB first, 16 clocks each: the sampling capacitor is set to VDD or ground for 7 clocks, and after one clock with every switch open it shares its charge with the accumulating capacitor for 7 clocks. C1 samples and C2 accumulates while swap is low, and the two trade roles while swap is high. clr then falls, and one clock later conn joins the accumulating capacitor to the node. The counter starts on that clock edge. 16 clocks later the logic raises run, the tapped line delays it by the selected tap (run_d), and the enabled legs start the discharge. The node holds its start during the 16 clocks while the detector follows it. The count ends at the first synchronised falling det after det has been seen high. A discharge in which det is not high within 64 clocks ends as no crossing, and a count that reaches 65535 ends as overflow.

A step is a group of four repeats j = 0 to 3 of three discharges at m1 = r, m2 = floor((3r + j)/4) and m3 = floor((2r + j)/4), so that the codes of a group sum to exactly 4r, 3r and 2r. Odd repeats run the three discharges in reverse order, so that a drift linear over a group cancels. C1 and C2 trade roles on alternate groups. A step runs 2^i groups, i from 1 to 9, chosen from its first n1 so that the accumulated N1 reaches 2^17 counts. Repeat q = 4g + j takes the phase (bitrev_i(g) + j/4)/2^i of a clock from the calibrated taps, so that the crossings of a step spread evenly over a clock. The counts are summed in 26-bit accumulators, and (N1 - N2)·4096 is compared with target·(N1 - N3). The ratio falls as r rises, so a larger left side keeps the trial bit. A trial with no crossing counts as r too small, and an overflow ends the search with error.

Before a search, and on entering test mode, the logic calibrates the tapped line. With every leg off and the node cleared it raises run for one tap at a time and samples run_d at the first and second clock edges. Two binary searches of nine trials find the first tap whose delay passes one clock (k_T) and the first that passes two (k_2T), in 376 clocks. A phase f of a clock then uses tap k_T + round(f·(k_2T - k_T)). The calibration fails, and the search ends with done and error, when k_T is 0, k_2T is the last tap or k_2T is not above k_T.

The stack width is 2^sel units, leg k being enabled while k <= sel. Every leg connects through a pfet switch (W = 0.5 um a unit, its n-well on the node) whose gate inverter runs on a local rail of about 1.1 V made from one unit of the bias current and two nfet diodes. A unit is three pfet_01v8 of W = 0.5 um and L = 0.15 um in parallel, in series with three more, each group in its own n-well with its body on its own source. The logic can lower the width within a step when the first n1 is shorter than N1_MIN (a parameter, 0 by default), since the ratio is free of the current scale.

Test mode and trim
------------------

While test_en is high the logic runs single discharges at test_code, one after another, at the select on the sel pins. count holds the raw count of the last discharge, done is high once a result is in, and error flags a discharge with no crossing or an overflow. Entering test mode aborts a search. Leaving it returns the logic to idle until the next start.

At production test, at 1.8 V and 35 C, the count at code 512 with sel = 7 sets the select: the widest select whose count stays near the target crossing of 125 us (2000 counts), taking the binary leg widths. The cross bench sets the select from the node's crossing time, while the count also holds the detector's delay, so a die near the boundary between two selects can be given the wider one, which halves its crossing times: at ff, 1.8 V and 35 C with sel = 7 the node crosses 5.25 us after conn and det falls 0.62 us later, on either side of the boundary between selects 2 and 3 at 5.52 us (one discharge of the cross bench's deck with det saved, 20 ns steps, 2026-12-23). The trim target is then set so that the search returns the r that a reference measurement of Vr asks for. One step of target moves Vr by about 0.2%.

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
     - connects the accumulating capacitor to the node
   * - run
     - in
     - starts the legs, through the tapped line
   * - phase[8:0]
     - in
     - tap of the line, 384 taps (codes past 383 give one coarse step more than tap 383)
   * - leg_en[7:0]
     - in
     - stack legs, a thermometer of the select
   * - det
     - out
     - high while the node is above the threshold
   * - run_d
     - out
     - run after the selected tap, for the calibration

Every core input passes through two of the core's own inverters on vdd, and each leg starts on its enable and run_d through a NAND and an inverter.

Logic ports
-----------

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
     - starts a search
   * - sel
     - in
     - 3
     - stack width 2^sel units, set at test
   * - target
     - in
     - 12
     - rho* = target/4096
   * - test_en, test_code
     - in
     - 1, 10
     - test mode: discharges at test_code
   * - det, run_d
     - in
     - 1, 1
     - from the core, each synchronised by two flops
   * - r
     - out
     - 10
     - the virtual reference
   * - done, error
     - out
     - 1, 1
     - search finished (or test result in); overflow, failed calibration, or in test mode no crossing or overflow
   * - count
     - out
     - 16
     - raw count of the last discharge
   * - rst, set, dac_bit, share, swap, clr, conn, run, phase, leg_en
     - out
     - 1 to 9
     - core drive

Conditions
----------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply
     - 1.62 to 1.98 V, shared by core and logic
   * - temperature
     - 0 to 70 C
   * - clock
     - 16 MHz
   * - corners
     - tt at 1.8 V and 27 C, ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 70 C, res and cap low)

Figures
-------

The transistor figures are from the CI runs of 2026-12-23 at commits 8de1900, 1af074e and 94dff88 on clean clones, which gave the same figures (``signoff run signoff/mitdrop.toml``), in which the DAC and the stack are extracted from their layouts (capacitance only) and the other leaves are schematics with estimated wire loads. The model figures are from the model bench at each corner (see below), which builds the model from the same extracted blocks. Rows that are not met are listed in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
     - source
   * - counter ratio against crossing-time ratio, one group
     - 0.062%
     - not simulated (more than 200,000 clocks)
     - 0.69%
     - 1%
     - extracted
   * - analog current over the step
     - 2.76 uA
     - not simulated
     - 5.49 uA
     - 8 uA at tt
     - extracted
   * - charge-sharing gain g at conn
     - 0.871
     - not simulated
     - 0.852
     -
     - extracted
   * - crossing time rising over codes 288 to 512, at 0 and 70 C and 1.62 and 1.98 V
     - 7 of 7
     - 7 of 7
     - 7 of 7
     - 7 of 7
     - extracted
   * - crossing at code 512, conn to the node's fall through vth, 70 C and 1.98 V
     - 19.3 us (select 4)
     - 10.6 us (select 7)
     - 21.4 us (select 2)
     - 25 us to 4 ms
     - extracted
   * - crossing at code 512, conn to the node's fall through vth, 0 C and 1.62 V
     - 2170 us (select 4)
     - 2252 us (select 7)
     - 1314 us (select 2)
     - 25 us to 4 ms
     - extracted
   * - DAC DNL at the major carries, worst of 30 seeds
     - within 0.70 LSB at every corner
     -
     -
     - 1 LSB
     - extracted
   * - detector offset sigma, 50 seeds
     - 2.03 mV
     -
     -
     - 3 mV
     - schematic
   * - bias start from a 10 us ramp
     - 7.66 us
     - 9.08 us
     - 5.38 us
     - 15 us
     - schematic
   * - taps a clock (phase line)
     - 111.5
     - 75.9
     - 144.8
     - at least 64 at ss, 70 C, 1.62 V (71.8)
     - schematic
   * - line regulation of Vr, full search, 1.62 to 1.98 V, at 0, 35 and 70 C
     - 53.3, 1.91 and 3.86 %/V
     - 45.6, 47.0 and 6.43 %/V
     - 2.61, 1.95 and 2.34 %/V
     - 1.5 %/V
     - model
   * - model against transistors, crossing at code 512, at 0, 35 and 70 C
     - 0.003, 0.016 and 0.167%
     - 0.002, 0.032 and 0.307%
     - 0.005, 0.014 and 0.069%
     - 3%
     - model
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     -
     -
     - 0, 0
     - RTL
   * - routed logic, worst slack slow and fast, route violations
     - 0.391 ns, 0.093 ns, 0
     -
     -
     - 0, 0, 0
     - sky130hd flow

The model figures come from the model bench with the search target 940, run with ``signoff sim`` at each corner on 2026-12-23 with the model as committed at 8de1900 and the detector before its integrating capacitor. The model takes the node from full discharges at codes 512, 384, 256, 192 and 160 at each supply, and its crossings agree with six full discharges on the extracted blocks at 35 C within 0.13% at tt, 0.15% at ff_hot and 0.31% at ss. The line regulation misses its limit for a reason of range. A trial trips at the legs' start once its lowest start, r/2, falls below the threshold plus the node's step at the legs' start, which is about r = 255 at tt and r = 325 at ss with select 7, while the recorded trajectory and the conn switch end at code 512. r has to move by about twice over temperature and supply, so with target 940 the searches at 0 C stop at the trip limit (tt and ss_cold, and ss_cold at 35 C), and with targets of 760 to 880 the searches at 70 C and 1.62 V pass code 512 (all three corners). Where the searches stay inside the range, the model gives 1.91 %/V at tt and 35 C and 1.95 to 2.61 %/V at ff_hot. The tables are taken at reltol 1e-4, which is not converged for the node's change with the supply, so these figures are not measured to the precision that the row needs. A full search takes at most 141 to 662 ms over the ten points.

The node's ratio on the extracted blocks changes by -0.045% between 1.62 and 1.98 V at matched starts at tt and 35 C, about 0.22 %/V of Vr, and by -0.057% at ff_hot, at reltol 1e-5 and 19.75 ns steps. At ss with select 7 it changes by +0.166%, about 0.47 %/V, because the extracted capacitance on the legs' internal nets delays their settling beyond the early crossings at 1.98 V.

The detector's noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. From .noise on the schematic at the trip point, integrated from 1 Hz to the detector's bandwidth, it is 22.4 uV rms at tt (25.8 kHz), 17.4 uV at ss_cold and 45.7 uV at ff_hot with the 1 pF capacitor that makes the first stage integrate once the node crosses (``benches/noise.sp``). Transient runs of the detector with its .noise density as a seeded source at the input gave a crossing jitter of 161 ns at tt (0.3 V/ms), 517 ns at ss_cold (0.04 V/ms) and 20 ns at ff_hot (4 V/ms), or 48, 21 and 81 uV. The node's own shot noise is of the same order (about 36 to 48 uV), so a trial averaged to 2^17 counts keeps about 0.3% of ratio noise at tt and 2% at ss_cold. The model does not carry this noise yet.

The phase line was also run at the crossings of the specification's ranges (ss at 0 C and 1.62 V with res and cap high and low, ff at 70 C and 1.62 V with res and cap low, ff at 70 C and 1.98 V with res and cap high). It holds only transistors and an ideal wire capacitance, so the res and cap corners do not reach it, and it gave 75.9 to 144.8 taps a clock and a span of 2.6 to 5.0 clocks (phase bench, ``signoff sim`` on a copy of the configuration with those corners, 2026-12-23).

Plots
-----

.. image:: crossing_time.png

.. image:: vr_supply.png

.. image:: r_temperature.png

.. image:: mitdrop_dac_layout.png

.. image:: mitdrop_stack_layout.png

The crossing-time plot is drawn by ``python3 doc/plots.py`` from the cross bench runs of the CI run above, the plots of Vr and r from the model bench runs at tt named above (target 940), and the layouts by ``make layout-png``. At 0 C every search stops at the trip limit near r = 255, so Vr there follows the supply.
