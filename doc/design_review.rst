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
