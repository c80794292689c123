Design review
=============

The plan was reviewed before design work started, and a second set of cases was raised against the plan later. Each row below gives the case that failed on paper, its severity, the change made, and the test or run in this project that covers it. A row whose part is not built yet names the pending entry that holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A full search from 1.62 to 1.98 V with m2 = r - r/4 and m3 = r/2. The truncation repeats with r mod 4 and is amplified about five times, so r settles up to 5.9 LSB low (2.3 to 4.5 %/V).
     - fatal
     - A step is a group of four repeats with m2 = floor((3r + j)/4) and m3 = floor((2r + j)/4), whose codes sum to exactly 3r and 2r.
     - logic bench, code sums for every r; model line regulation (pending)
   * - R2
     - ff_hot at 70 C, where n1 - n2 is about 10 counts. With a clocked conn and no noise every repeat gives the same count, so one count is 10% of the ratio.
     - fatal
     - conn is delayed by one of 16 taps of mitdrop_phase, a new tap for each repeat, and groups repeat until the accumulated n1 reaches 2^16.
     - logic bench, tap order; phase bench, tap span at each corner; step bench
   * - R3
     - cross_512 with the select set at 1.8 V and 35 C and read at the far corners. The span of crossing times exceeds the 160x window.
     - fatal
     - One stack unit is characterised before any other sizing, and the geometry, K and the select rule are chosen from it.
     - unit characterisation (make unit); cross bench
   * - R4
     - A unit sized for 1 nA at the top start gives 1.8 pA at the threshold and an 85 ms crossing, so every discharge overflows.
     - serious
     - The unit is sized by its current at the threshold.
     - unit characterisation; cross bench; step bench
   * - R5
     - A 4 fF top-plate imbalance gives a DNL of about 1 LSB at code 512, and 2 to 2.5 %/V where m2 crosses 256.
     - serious
     - Dummy switches balance the two top plates, and the dac bench prints the systematic ratio error.
     - dac bench
   * - R6
     - The whole-circuit step bench at typical takes 6 to 10 ms of simulated time, far more than planned.
     - serious
     - CPU time is budgeted in clocks and measured on the full core before the long benches were written, and the transistor step runs one group of four repeats.
     - step bench CPU time, recorded in the design notes
   * - R7
     - The trial r = 256 after r = 512 puts m3 = 128 at the threshold. det never rises, so a stop on the first falling det never comes and the count saturates.
     - serious
     - The counter stops at the first synchronised falling det after det has been seen high, and a discharge with no rise within T_arm ends as no crossing.
     - logic bench, start below the threshold and saturated count
   * - R8
     - At 70 C and 1.62 V the charge-sharing gain g of about 0.97 pushes r to 521, into the 512 carry.
     - serious
     - Vr is lowered to 0.65 V at 27 C so that r stays at or below 482 with g included.
     - step bench prints g; model range of r (pending)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - ff_hot at 70 C with about 10 counts in n1 - n2. The 16 taps span a whole clock only at one supply, so the averaged count keeps up to 0.08 count of error, which is about 2.2 %/V, and the model with ideal phases does not see it.
     - serious
     - Not built yet. The phase bench measured spans of 1.17, 1.55 and 2.32 clocks at ff_hot, tt and ss_cold, which confirms the case. The logic is to sample the delayed conn with the clock and cycle only the taps that make one clock, with at least 64 phases a clock, and the model is to take the simulated tap delays.
     - pending ``phase_taps_whole_clock``
   * - S2
     - ss_cold with 3.5 ms a discharge on a rail falling at 0.1 V/s. Vth follows VDD between the three discharges, n1 - n2 loses 3.4%, and every repeat keeps the same order, so accumulation keeps the error.
     - serious
     - Not built yet. Alternate repeats are to run m3, m2, m1 so that a linear drift cancels in the sums, and the model bench is to run a full search on a ramping supply. The step measurement already sorts each repeat by code, so either order is measured correctly.
     - pending ``supply_drift_order``
   * - S3
     - The model takes one DAC ratio and one gain per corner. An injection of 0.2 LSB on V2 that appears at 1.98 V and not at 1.62 V moves r by one code, which with the quantisation floor reaches about 1.8 %/V, while both line_regulation and ratio_supply pass.
     - serious
     - Not built yet. The model is to take a table of start voltages after conn, simulated on the extracted DAC and stack over the codes in use at 1.62, 1.8 and 1.98 V.
     - pending ``model_start_table``
   * - S4
     - ff_hot with one group at the production select. n1 - n2 is about 10 counts, N1 - N2 about 40, so the ratio moves in steps of 2.5% and the row's result depends on the chosen r.
     - serious
     - Partly handled. The step bench chooses its select from a first discharge so that the crossing lies near 200 us at every corner, which gives several hundred counts in N1 - N2 for one group. It does not run the production select with the search's own number of groups, which is too long on transistors.
     - pending ``step_search_groups``

Review of the first cut
-----------------------

The first transistor cut was reviewed from its netlists, benches and waveforms, with short runs at tt at a tight tolerance, a DC study of one stack unit with gmin made negligible, and the dac bench at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - Starts of 0.75, 0.56 and 0.38 V matched at 1.62 and 1.98 V at tt. The detector's pair (W = 8 um, L = 2 um) needs its tail about 1 V above the node, so at 1.62 V the tail source leaves saturation and the pair's gate charge loads the node at the low supply only. The ratio moved 1.49% between the supplies.
     - fatal
     - The pair and its load are lvt devices of W = 16 um, L = 4 um, so the tail stays 180 to 350 mV below vdd with the node at the highest start at 1.62 V at every corner.
     - node bench, tail_headroom_mv at every corner; offset and startup benches
   * - R10
     - The budget assumed a sensitivity d ln rho/d ln Vr of about 2.1. The first cut gives 0.6 to 1.0, because the top start is in moderate inversion, so 1.5 %/V leaves the node a ratio change of about 0.12% between 1.62 and 1.98 V.
     - serious
     - The node bench measures S by scaling the starts and converts the ratio change between supplies to %/V, which the node_supply row bounds at 0.35 %/V at every corner. The supply bench prints its change in %/V beside ratio_delta_pct.
     - node bench (node_supply) on the schematic netlists, since the bench refuses the extracted stack; supply bench
   * - R11
     - With the detector on an ideal copy of the node the ratio still moved 0.47% between supplies. A switch in series with the node whose drop at the top start depends on its gate drive makes the node's current depend on VDD.
     - serious
     - The loads were taken off the node one at a time in the node bench. The largest share, the detector's tail following the node's step at conn, is removed by enabling the legs 16 clocks after conn. The switch edges that swing by VDD came next: every leg switch is now a pfet whose gate inverter runs on a local rail of about 1.1 V, and the conn switches are nfets of W = 4 um, which left 0.137, 0.075 and 0.109 %/V at tt, ss_cold and ff_hot on the schematic netlists.
     - node bench with NODE_LOADS and NODE_LEGS_DELAY set (design notes); make legs; logic bench (legs run)
   * - R12
     - ngspice's default gmin parallels each stack device and adds 32% to a unit's current at the threshold at ss and 0 C.
     - serious
     - Every configuration sets gmin to 1e-15 S, and the unit is characterised as one diode-connected device at V/2.
     - every bench; make unit
   * - R13
     - At the default tolerance the ratio of runs whose time steps differ moves by up to 2%, against a figure that matters at 0.15%.
     - serious
     - A tolerance study on the node bench chose the setting at which the ratio moves less than 0.02% against the next tighter one.
     - tolerance study in the design notes; node bench; cross bench at abstol 1e-15 A and vntol 1 nV
   * - R14
     - The cross bench loaded the node with a PMOS stand-in in place of the detector, so the stack curve and t512 were measured under the wrong load.
     - serious
     - The cross bench loads the node with the real detector, bias and divider.
     - cross bench
   * - R15
     - cross_512 at ss. With gmin made negligible no K up to 0.25, code set or pfet_01v8 geometry brings the span under the 80x that a 2x select step leaves.
     - serious
     - K stays 1/10. The row goes through three recorded attempts and stays pending with its best figure.
     - cross bench; pending cross_512
   * - R16
     - dac_dnl with mismatch at ss_cold and ff_hot. At ss_cold every major carry stepped down (an incomplete share), and at ff_hot the accumulating plate leaked about 0.9% of its charge during the conversion.
     - fatal
     - The DAC's switches were resized for settling at ss and 0 C and for leakage at ff and 70 C, and dac_dnl runs its 30 seeds at every corner.
     - dac_dnl at every corner; node bench starts
   * - R17
     - cross_512 at ff_hot. The cross bench sets select 2 from the node's crossing; the production count adds the detector's delay and gives select 3.
     - serious
     - The datasheet names each corner's select.
     - cross bench; datasheet
   * - P4
     - The DAC's ratio error, amplified 8 to 11 codes of r a LSB, costs about 0.9 %/V where m2 crosses 256.
     - fatal
     - Each capacitor has its own set, reset and conn switches, and the sequencer trades the roles of C1 and C2 on alternate groups (input swap of the core).
     - dac bench in both roles; logic bench (role trade); node bench in both roles
   * - P1
     - The phase taps must be calibrated against the clock, because their delay spans 2.3x over process, supply and temperature.
     - serious
     - mitdrop_phase has 384 taps sized at ss, 70 C, 1.62 V (71.8 taps a clock) and ff, 0 C, 1.98 V (314 taps to pass two clocks). The logic samples run_d at the first and second clock edges and finds the taps where the delay passes T and 2T by two binary searches.
     - phase bench at the true extremes; logic bench with tap tables of 61 to 290 taps a clock
   * - P2
     - The phases of a step must spread evenly over a clock for every number of groups.
     - serious
     - Repeat q = 4g + j of a step of 2^i groups takes the phase (bitrev_i(g) + j/4)/2^i from the calibrated taps.
     - logic bench phase histogram for every i
   * - P3
     - At 70 C n1 - n2 is about 10 counts a discharge, so the count quantisation reaches 0.1% of the ratio.
     - serious
     - The step can lower the stack width when its first n1 is short (parameter N1_MIN), since the ratio is free of the current scale. The model bench prints the line regulation with exact counts beside the full search, which shows the quantisation's share.
     - logic bench range case; model bench terms
   * - P5
     - Once the legs started 16 clocks after conn, the discharge started on a clock edge, and the phase tap on conn no longer moved the crossing against the clock.
     - serious
     - The tapped line delays the logic's run signal, and each leg starts on its enable and the delayed run.
     - step bench tap delay; model and logic benches
