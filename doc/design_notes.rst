Design notes
============

Each entry is a design failure met while the first cut was built, with its cause and the change that fixed it. Figures name the run that gave them.

Stack unit
----------

Geometry sweep read the simulator floor
   The unit sweep over L from 0.15 to 2 um read about 0.09 pA at L of 0.5 um and above, at every corner. That is the gmin conductance of ngspice (1e-12 S) at the threshold voltage, not the device. The table from ``make unit`` flags such rows, and only L = 0.15 um carries a usable current at the threshold.

One device per unit was too weak at ss
   With a single pfet_01v8 (W = 0.5 um, L = 0.15 um) per unit, the select rule at ss needed 184 units to reach its target, more than the 128 the legs hold. The unit became three such devices in parallel (119 pA at 0.18 V, tt, 35 C, from ``make unit``).

K of 1/9 failed the one-Vs margin at ff
   The lowest start (code r/2 at 0 C and 1.98 V, about 0.30 V) must sit at least one Vs above the threshold. At K = 1/9 the margin ln(I(0.30 V)/I(Vth)) was 1.06, 1.07 and 0.92 at tt, ss and ff (``make unit``). The divider was changed to K = 1/10, which gives 1.36, 1.36 and 1.19.

Coarse steps broke monotonicity at 70 C
   The cross bench first ran every code with a maximum step of 4 us against crossings near 11 us, and found 6, 5 and 4 rising steps at tt, ss_cold and ff_hot (70 C, 1.98 V). A probe at code 512 now sets the window to 1.5 times its crossing plus the sequence time, and every case gives 7 of 7.

Short end of cross_512 missed (attempt 1 of 3)
   With the unit chosen for the smallest span (W = 0.5 um, L = 0.15 um, the narrowest geometry that carries a usable current), K = 1/10 and the select rule at 1.8 V and 35 C (t512 nearest 125 us, which keeps the widest cold ratio of 19.6x below 3.5 ms), the crossing at code 512 and 70 C, 1.98 V was 13.5 us at tt and 14.1 us at ss_cold against 25 us, and 29.1 us at ff_hot (signoff run of 2026-12-21). ``make unit`` gives a span of 119x at tt, 204x at ss and 65x at ff from 0 C, 1.62 V to 70 C, 1.98 V, where the window is 160x and a 2x select step leaves about 80x for a guaranteed landing. The span at ss exceeds the window outright, so no target meets both ends there. The row stays pending. Vs at the top start is 115 to 147 mV at tt (against 60 to 85 mV in the plan), so the stack is near moderate inversion at the highest codes, which the model will have to take from the simulated curve.

Short end of cross_512 missed (attempts 2 and 3 of 3)
   With gmin at 1e-15 S, ``make unit`` now gives spans of 122x (tt), 241x (ss) and 65x (ff), and the cross bench with the real detector, bias and divider gives t512 at 70 C and 1.98 V of 15.7 us (tt, select 4), 15.05 us (ss_cold, select 6) and 17.5 us (ff_hot, select 2), with the long end at 1851, 3584 and 1118 us. Attempt 2 raised the select target from 125 us to 250 us: tt met the row (select 3, 31.5 to 3716 us) but ss_cold missed at the cold end (select 5, 30.1 to 7134 us). Attempt 3 raised K to 2/10: tt gave 24.3 to 1824 us (select 1) and ss_cold 20.5 to 2844 us (select 3), both short; the ss span of 139x leaves a band of only 1.15x for the crossing at 35 C, which a select in steps of 2x cannot hit. K stays 1/10 and the row stays pending with its best figure of 15.05 us at ss_cold (runs in the cross bench at tt and ss_cold, schematic).

Multi-finger PMOS stopped the simulator
   pfet_01v8 with W = 4 um and nf = 4 or nf = 8 stops ngspice with the BSIM4 fatal error "Vsat at current temperature is not positive". Ratioed devices are repeated single-finger instances (detector and bias), and the stack legs use the kit device's mult.

Leg switches moved the ratio with the supply
   The node alone (``make legs``, starts of 0.75, 0.56 and 0.38 V at 1.62 and 1.98 V) showed that the first cut's NMOS leg switch, gate on vdd, has a drop at the top start of 2.5 to 3.7 mV at 1.62 V against 0.4 to 0.9 mV at 1.98 V when hot, which moved the ratio by -0.120% at tt and 70 C and -0.314% at ff and 70 C. A PMOS switch on every leg, gate driven to vss and n-well on node, has a drop that does not depend on VDD (1.7347 and 1.7350 mV), but an off PMOS with its gate on vdd over a well on node moved the ratio by 0.127% at tt, 0.20% at select 1 and 0.163% at ss and 0 C. An lvt NMOS switch cut the hot error to -0.055% but its 127 off units leaked 2.3 nA at ff and 70 C, and a PMOS well switched to vdd when off let vdd leak into the node (-1.8% at tt, select 1). Legs 0 to 4 now have the PMOS switch and legs 5 to 7 keep the NMOS switch, so an enabled leg at the selects that the rule picks is a PMOS one when cold and an off leg is an NMOS one when hot. The ratio change is 0.0000% at tt, 0.0036% at tt and 70 C, -0.0068% at ff and 70 C and 0.0151% at ss and 0 C (``make legs``), and 0.0175%, -0.0068% and -0.0081% at the crossings (``make stack-crossings``). The node bench later showed that the nfet switches' enable edge moves the ratio at ss_cold, so every leg switch is now a pfet with its gate on a local rail (see "The nfet legs' enable edge dominated at ss_cold").

The cross bench lost its CPU figure and its stack-alone flag
   The cross bench summed its CPU time with expr on a string of the form user+sys, which stopped the run, and its flag for the stack alone did not match the one its configuration passes. Both were fixed before the cross bench was run on the real detector, bias and divider.

Wider stack fingers left the narrowest size band
   To cut the extracted stack's 784 devices, wider fingers were characterised with the unit bench (geometry list extended by W = 1.5, 3 and 6 um at L = 0.15 um, gmin 1e-15). Every pfet_01v8 finger wider than 0.55 um leaves the model's narrowest size band at L = 0.15 um. A unit of one 1.5 um finger carried 44.4 pA at 0.18 V (tt, 35 C) against 118.8 pA for three 0.5 um fingers, and its code-512 span from 0 C, 1.62 V to 70 C, 1.98 V was 255x, 489x and 123x at tt, ss and ff against 122x, 241x and 65x, and 147 units would be needed at ss. Units of 3 and 6 um fingers were worse still (306x and 405x at tt). Two 0.5 um fingers a unit kept the span but carried 79.2 pA, so select 7 at ss needed 93 of the 128 units. That stack drew and passed its own DRC, LVS and bench, with 528 stack devices against 784, and the step bench at tt took 698 CPU-s against 888 (ngspice's analysis time), but its discharges were 1.43 times longer at the same select, and the long end of cross_512 at ss, 0 C and 1.62 V came to 3337 us against the limit of 4000 us. Three 0.5 um fingers a unit stay, and the cost is cut in the benches instead. ngspice exits 0 after the BSIM4 fatal "Vsat at current temperature is not positive", so only the log shows it. A sweep of single fingers of 0.5 to 6 um, mult 1 and 4, at tt, ss and ff from 0 to 70 C in 5 C steps printed no such fatal.

DAC
---

Incomplete share at ss and 0 C
   The first share switch was a regular transmission gate. At ss, 0 C and 1.62 V its resistance times width was 288 kOhm um at 0.9 V, where both devices are nearly off, so each share left a residue and every major carry stepped down (80 and 47 LSB with two seeds). The share switch is now an nfet_01v8_lvt of W = 2 um, L = 1 um beside a pfet_01v8 of W = 16 um, L = 0.25 um. Its worst resistance is 50.8 kOhm, above the plan's 20 kOhm, but the residue after 7 clocks is 0.060 mV at 0.58 VDD (``make dac-switch``).

Plate leakage at ff and 70 C
   pfets of L = 0.15 um leak 0.5 to 30 nA/um at ff, 70 C with the gate at the source, and nfets narrower than 1 um about 19 pA/um. The accumulating plate lost about 0.9% of its charge during a conversion. The plate switches are now pfets of L = 0.25 um and nfets of W = 1 um, L = 1 um, with no lvt pfet anywhere. A first mend with an lvt share nfet of W = 6 um leaked 160 pA. The plate still leaks 35 to 73 pA at ff_hot, mostly through the lvt share nfet (11 to 17 pA/um almost independent of Vds), against the plan's 20 pA, while the DNL stays at 0.027 LSB there.

Conn pfet with its well on the plate
   A conn pfet with its n-well on its plate, meant to make the switch drop independent of VDD, passed nothing at 0.7 V even at tt, and its junction added about 0.1% of ratio error. It was removed. An lvt pfet conducts but leaks 60 to 280 nA/um when off at ff_hot. The conn switch is an nfet of W = 16 um, L = 0.25 um, whose drop at 300 nA and 0.7 V changes by 100 to 175 uV between 1.62 and 1.98 V.

Wire estimate unbalanced the top plates
   With the stack as the DAC's load, the stack's own estimate for the run of vdis to the conn switch (5 fF) had no partner on C1. The dac bench at tt gave a ratio error of -0.196% and a DNL of 0.93 LSB at the major carries. C1 now carries a dummy run of the same length (its wire estimate is 10 fF against 5 fF local on vdis), which gave 0.055% and 0.35 LSB (``signoff sim signoff/mitdrop.toml dac --corner tt --samples 0``).

Dummy switch leaked into vdis when hot
   The dummy of the set-high switch on vdis had its far end on vdd. Its PMOS, with its gate at vdd, pushed 345 pA into vdis at tt and 35 C and 2.3 nA at 70 C, against a stack current of a few nA at ff_hot, so selects 1 and 2 never crossed at ff_hot in the cross bench. The dummy's far end is now on vss.

Coarse steps made a false DNL
   With a maximum step of 500 ns the dac bench gave 1.07 LSB at code 512 in one of thirty mismatch samples (sample 20, ratio error 0.29% where the others lay within 0.08%). The step that crossed the opening of the share switch moved 1.15 mV from C1 to vdis, which no charge in the circuit accounts for. The same sample with a maximum step of 20 ns gave no such jump (0.90018 V at code 512 against 0.90137 V). The deck as committed prints every 20 ns with a maximum step of 1 us, and its points are set by the switch edges (about 29 an edge, 95% of its 40656 points at tt). Thirty seeds at each corner with a true 20 ns maximum step gave the same worst DNL within 0.013 LSB (0.5847, 0.5671 and 0.6262 LSB against 0.5821, 0.5660 and 0.6301 LSB at tt, ss_cold and ff_hot) and showed no such jump, so the deck keeps its setting. The XSPICE sources cut trtol to 1, and ``set xtrtol=7`` halved the run's CPU time but moved the worst DNL by 0.053 LSB at tt, so it is not used.

Phase taps
----------

The tap bench misread the slowest crossing
   The phase bench run once at the crossings of the ranges (``signoff sim`` of a scratch configuration) gave spans of 1.81 clocks at ff, 70 C, 1.62 V, 2.32 at ss, 0 C with res and cap low, 1.17 at ff, 70 C with res and cap high, and 1.02 at ff, 0 C, 1.98 V. At ss, 70 C, 1.62 V it printed a first tap delay of -281 ns and a span of -4.0 clocks: the line there is slower than the bench's 100 ns conn pulse allows, so its edge count slipped. The row fails on such a figure rather than passing. The line is to be sized at these extremes with the phase calibration, and the bench's pulse with it.

Delay line too fast at ff_hot
   With delay stages of two inverters at L = 2 um the 16 taps spanned 52.9 ns at ff_hot, 0.85 of a clock, against at least one clock (``signoff sim signoff/mitdrop.toml phase --corner ff_hot``). The stage devices went to L = 2.4 um, which gives 1.17 clocks at ff_hot, 1.55 at tt and 2.32 at ss_cold.

Detector and bias
-----------------

Pair's tail collapsed at the low supply
   The first pair (pfet_01v8, W = 8 um, L = 2 um) needed a Vsg of about 1.09 V at ss and 0 C, so with the node at its top start the tail sat only millivolts below vdd at 1.62 V and the tail source left saturation. The pair's gate then loaded the node at the low supply only. The pair and its load are now lvt devices of W = 16 um, L = 4 um, and the second-stage device an lvt nfet of W = 2 um, L = 1 um. A DC sweep at 1.62 V with the node at 0.66, 0.73 and 0.83 V gave a headroom (vdd minus tail) of 348, 279 and 181 mV at ss and 0 C, 477, 407 and 308 mV at tt, 630, 561 and 462 mV at ff and 70 C, and 464, 395 and 296 mV at ss and 70 C, with at least 151 mV across the pair at the threshold. An intermediate lvt pair of W = 8 um, L = 2 um gave an offset sigma of 4.0 mV over 50 seeds and was dropped; the final pair gives 2.03 mV (offset bench at tt, 50 seeds), a rise of 0.19 us and a start-up of 9.06 us at worst (ss_cold).

Input pair too small for 3 mV
   At 8 um2 a device the offset sigma was 3.19 mV over 30 seeds. The kit's PMOS matching constant (5.856 mV um) gives 2.93 mV from the pair alone at that size. The pair and the load are now 16 um2 each, which gives 2.13 mV over 50 seeds at tt (``signoff sim signoff/mitdrop.toml offset --corner tt --samples 50``).

Slow second stage moved the trip with the ramp rate
   With the second-stage device at W = 1 um, L = 8 um (67 fF on the first-stage output), the up and down trips were 3.4 mV apart at 1 mV/us. It is now W = 0.5 um, L = 4 um at the load's current density, so the skew is 0.81 mV and the mean offset -0.05 mV at tt.

Start-up pull-up drew current after start
   A leakage pull-up on the start-up node (pfet W = 1 um, L = 0.15 um, gate on vdd) drew 32 nA at ff_hot once the loop ran. It was removed. The coupling capacitor alone starts the bias on 10 us, 1 ms and 100 ms ramps at every corner.

A bias that never starts could pass the start-up figure
   A final current near zero lies within 10% of itself, so the startup bench first requires at least 0.2 uA at the end of each ramp, and prints no figure otherwise.

Node and simulation accuracy
----------------------------

The default tolerances spoiled the ratio
   A tolerance study ran the node bench at tt in role 0 at select 4 (``NODE_ROLES=0 NODE_SELECT=4:193.5`` with ``NODE_RELTOL``, ``NODE_STEP`` and ``NODE_OPTIONS``, one netlist for every run). The table gives the ratio at 1.62 and 1.98 V, the change converted to %/V through the measured S, and the ngspice CPU time of the nine circuits.

   .. list-table::
      :header-rows: 1

      * - reltol
        - abstol
        - max step
        - ratio at 1.62 V
        - ratio at 1.98 V
        - change
        - CPU
      * - 1e-3
        - 1e-12
        - 40 ns
        - 0.18583
        - 0.20861
        - 14.8 %/V
        - 278 s
      * - 1e-3
        - 1e-12
        - 100 ns
        - 0.19069
        - 0.18422
        - 42.9 %/V
        - 186 s
      * - 1e-4
        - 1e-12
        - 40 ns
        - 0.18384
        - 0.18665
        - 5.62 %/V
        - 322 s
      * - 1e-4
        - 1e-12
        - 100 ns
        - 0.18560
        - 0.18586
        - 0.58 %/V
        - 237 s
      * - 1e-5
        - 1e-12
        - 40 ns
        - 0.186048
        - 0.185727
        - 0.72 %/V
        -
      * - 1e-5
        - 1e-12
        - 100 ns
        - 0.186039
        - 0.185728
        - 0.70 %/V
        - 336 s
      * - 1e-4
        - 1e-15
        - 40 ns
        - 0.186002
        - 0.185729
        - 0.61 %/V
        - 384 s
      * - 1e-5
        - 1e-15
        - 100 ns
        - 0.186030
        - 0.185713
        - 0.71 %/V
        - 350 s
      * - 1e-6
        - 1e-12
        - 15 ns
        - 0.186026
        - 0.185718
        - 0.69 %/V
        - 838 s

   At the default reltol the ratio moved by up to 11% between supplies and did not even keep its sign. The default abstol (1 pA) is coarse against a stack current of picoamperes near the threshold, and setting it to 1e-15 A made reltol 1e-4 agree with the tightest run within 0.013%. The node bench runs at reltol 1e-5, abstol 1e-15 A and steps of at most 100 ns, which agrees with the run at reltol 1e-6 and 15 ns steps within 0.003%.

Every load on the node moved the ratio with the supply
   With the first-cut DAC (a transmission-gate conn switch with its NMOS gate on vdd) the node bench at tt gave a ratio change of 1.30% between 1.62 and 1.98 V (5.87 %/V through S = 0.61). The starts after conn differed by up to 1.3 mV between supplies at matched codes. With the DAC's switches resized (conn switch of W = 16 um, L = 0.25 um, plate switches of L = 0.25 and 1 um) the plates matched between supplies within 0.02% in their differences, and the change fell to 0.147% (0.61 %/V). Taking the loads off one at a time at the same settings gave 0.147% with every load, 0.144% with the leg enables on a fixed 1.8 V, 0.083% with the DAC and its controls on a fixed 1.8 V, 0.113% with the detector's reference from a divider on 1.8 V, and 0.015% (0.06 %/V) without the detector. The detector is therefore the largest remaining share. Its pair is not a plain capacitive load: above the threshold the open-loop five-transistor pair steers its whole tail through the node-side device, so the tail follows the node, and at conn the tail lags the node for about a microsecond while its source charges it. The node then droops by up to 25 mV and recovers, and near the lowest start a few millivolts stay for tens of microseconds. The pair was resized as a trial at the same settings: lvt W = 8 um, L = 4 um gave 0.70 %/V, W = 4 um, L = 4 um with a load of W = 2 um, L = 12 um 0.93 %/V, W = 32 um, L = 4 um 0.97 %/V, and a tail of twice the current 0.91 %/V, all worse than W = 16 um, L = 4 um with its 1 uA tail. The detector stays as it is.

The detector's step at conn moved the ratio
   The pair's tail lags the node for about 0.3 us after conn, and during that time the node droops by up to 11 mV and recovers, while the stack already discharges it at its highest current. The droop's shape depends on the threshold and on the tail current, both of which follow VDD, so the starts took a code-dependent error that changed with the supply (about 1 mV at the lowest start). The logic now enables the legs 16 clocks (1 us) after conn, so the node holds its start while the detector settles and the stack starts from a settled node. The counter still starts at conn, and the 16 clocks cancel in the count differences. At tt with the same netlists the ratio change fell from 0.71 to 0.067 %/V, and to 0.010 %/V without the detector (node bench with ``NODE_LEGS_DELAY`` at 0 and 16).

The default vntol spoiled the low supply
   With the final DAC (conn nfet of W = 16 um alone) and the mixed leg switches, the node bench at tt in role 0 gave a ratio at 1.62 V of 0.18571 at reltol 1e-5 and 100 ns steps, 0.18650 at 40 ns steps and 0.18529 at reltol 1e-6 and 15 ns steps, while the ratio at 1.98 V held within 0.03% (0.18614, 0.18610 and 0.18616). Crossing times at 1.62 V moved by up to 60 ns between these runs, against about 1 ns in the tolerance study of the earlier circuit. The default vntol (1 uV) was the cause: near the threshold the node falls by about 0.3 mV/us, so a few microvolts of error at each step add up to tens of nanoseconds. With vntol at 1e-9 V and chgtol at 1e-18 C, reltol 1e-5 and 100 ns steps gave 0.18528 and 0.18615, within 0.004% of the run at reltol 1e-6 and 15 ns steps, so the final circuit's change at tt is 0.47% (2.02 %/V). The node and supply benches run with these settings.

The final conn and leg switches undid the delayed legs
   At the converged settings the interim circuit (conn transmission gate of W = 10 um, L = 0.25 um with its pfet well on the plate, first-cut NMOS leg switches) gives 0.695 %/V at tt with the legs enabled at conn and 0.073 %/V with the legs enabled 16 clocks later, which meets the 0.35 %/V of node_supply at tt. The final circuit, with the DAC's conn switch an nfet of W = 16 um alone and the mixed leg switches, gives 2.02 %/V with the delayed legs. Exchanging blocks gave 1.28 %/V (ratio falling with VDD) for the interim DAC with the final stack and 2.32 %/V (ratio rising with VDD) for the final DAC with the first-cut stack, so both switch changes, made for the DAC's leakage at ff_hot and for the legs' drop at 70 C, move the ratio with the supply once the legs start after the node has settled. The next attempt is to choose the conn and leg switches on the node bench with the delayed legs at every corner. The starts themselves agree between the runs: the node drops at the legs' start by 12.2, 8.5 and 5.0 mV at 1.62 V and 13.8, 10.1 and 6.6 mV at 1.98 V, a shift common to the three codes, and V1 - V3 after conn is 0.14% smaller at 1.98 V than at 1.62 V.

The tight voltage tolerance stalled the supply bench
   With reltol 1e-5, abstol 1e-15 A, vntol 1 nV and chgtol 1e-18 C, the supply bench's co-simulation on the extracted DAC and stack had not finished its first discharge after 67 CPU-minutes in the CI run of 2026-12-22, where the same bench at the default vntol had finished six discharges in about 20 minutes. The step bench at ss_cold runs select 7 with discharges of about 2.1 ms there and had done 5 of its 13. Both rows are listed as undecided until their settings and lengths are reworked to fit the CI budget. The cross bench took 241 CPU-minutes in the same run (about 20 minutes for each of its 12 points on the extracted netlists, each point repeating the select search), against 18 on the schematic, so the whole CI needs about three times its budget as it stands. With the pfet leg switches and the rail (973 devices in the extracted stack) the supply bench had done 3 of its 24 discharges after 25 CPU-minutes at abstol 1e-15 A and vntol 1 nV, and 5 after 21 CPU-minutes at the default tolerances with select 5, in the CI runs of 2026-12-22, so it would pass its 90-minute limit either way. It was taken out of the configuration, and ratio_supply is undecided until the model carries the whole step.

Layout
------

Coupling between the top plates set the DNL
   A share PMOS of W = 10 um with interleaved fingers put 2.06 fF between C1 and C2, and the dac bench on the extraction gave 1.02 LSB at tt against 0.03 LSB on the schematic. The DNL at a major carry grows by about 1014 Cx/C, and the role swap does not cancel it. Contacts over 20% of the switch width brought the coupling to 0.79 fF.

Top plates coupled across the middle channel
   The first routing of the two top plates faced each plate's track to the other plate's inner units and gave 8.2 fF between them. vss guards, a shield and routing with no crossings removed it.

Top plates differed by 4.3 fF
   The bottom-plate sheet ended 0.4 um past one edge track, the two halves of the switch row were not mirror images, and the C1 and C2 tracks sat at different distances from the devices. With these fixed the extracted wiring is 190.03 fF on C1 and 190.26 fF on C2 (``make layout-plates``), and 184.844 and 184.730 fF with the conn switches at W = 4 um.

Top plates came out unconnected
   via3 and via4 drawn at their cut size gave no cut in Magic's GDS, which needs at least 0.32 and 1.18 um. They are drawn at those sizes now.

A via went missing from the GDS
   The drawing procedure rounded each edge of a square to the 5 nm grid on its own, which left one via1 at 0.255 um. Magic wrote no cut for it, so two decode nets opened in the GDS while Magic's own extraction of the cell showed no open. LVS through signoff found it. Squares now snap their centre first.

The share pfet coupled the plates
   The share pfet of W = 16 um is one finger now. With eight fingers and contacts over 20% of the width it put 1.157 fF between C1 and C2, with one finger 0.819 fF, and with metal1 over 5% of its contacts 0.612 fF (``make layout-plates``), against an aim of 0.2 fF. About 0.23 fF comes from outside the switch. The extracted DNL is 0.04 to 0.09 LSB with C1 accumulating and 0.45 to 0.51 LSB with C2 accumulating (``signoff run signoff/mitdrop_dac.toml``), more than the coupling alone explains.

The reset line ran beside a top plate
   The taller switch row put the reset link beside the link of C2, 1.81 fF between them. A vss line between the two brought it under 0.2 fF with the plate wiring still matched.

A regular share nfet was not a fault
   A planted share nfet of regular threshold gave the same DNL at ss_cold as the lvt one (0.460 against 0.466 LSB), because the pfet of W = 16 um carries mid-rail there. The planted circuit fault of the DAC is a share pfet with its n-well on C1, a slip that the first conn switch had, which gives 299 to 381 LSB.

Logic and co-simulation
-----------------------

An unknown det froze the counter
   adc_bridge with in_low below in_high gives x between the two, and an x on det held the counter still (19539 counts where 19584 were right in the co-simulation trial). The benches use one threshold at vdd/2.

Reset and the first set on one edge
   The first set rose on the edge where rst fell, which would overlap the reset and set switches. The sequencer now waits one clock with rst low before the first bit.

A deck's own vdd overrides the corner
   A ``.param vdd`` line in a deck replaces the value signoff sets for the corner. Decks that run at the corner carry no such line.

Time reversal in the co-simulation
   The Icarus co-simulation cannot step back. ngspice printed "time reversal" errors wherever it shortened an analog step after the logic had already run to its end, at the first clock edge and at the end of each discharge, where det falls and the outputs change two clocks later. With the default output delay there were 9 such errors in the first millisecond of the tt step, and 2 to 8 with the d_cosim model declared irreversible. A shortened step restarts at the logic's time plus a third of the output delay, so the delay was raised to 200 ns (a fixed lag on every logic output, which cancels in the differences of counts), and the first millisecond then ran with none at 100, 200 and 300 ns.

Coarse analog steps blurred the count
   The counter reads det through an adc_bridge, which sees it only at analog time points. With a maximum step of 0.5 to 1 us the counter ratio of one repeat at tt differed from the crossing-time ratio by 1.2 to 3.4%, against 0.1 to 0.4% with a maximum step of one clock (62.5 ns). The step benches keep the one-clock step. The kit devices' bypass option made the run 22% faster but moved the simulated ratio itself by several percent, so it is not used.

The simulated ratio depends on the time steps
   n1 - n2 is only 4% of n1, so an error of 0.1% in one crossing time moves the ratio by 2.5%. Runs of the same circuit whose time steps differ gave ratios that differ by up to 2% without the kit's bypass option (and by several percent with it), while the counter and the crossing times within one run agree within 0.4%. ratio_supply compares two circuits in one run, which share their time steps, and read 1.19% and 1.85% in two runs that differed only in how the bench's bridges started. The margin to its 3% limit is therefore smaller than it looks, and a tighter tolerance for that bench is worth its CPU time once the model can take over the long records.

A bridge that starts unknown sat at the threshold
   dac_bridge drives an unknown input to half the supply, which is exactly the threshold at which the benches find conn's edges. In the supply bench the conn node sat there for the first 200 ns and gave 45 false rising edges. The bridges now drive unknown as low, and the edges are searched from 1 us.

Six-digit times lost the gain and the tap delays
   Values passed to meas by text carry six digits, so at 15 ms a time is known to 10 ns only. The first gain and tap-delay figures at ss_cold, taken 5 ns either side of conn, were meaningless (a gain of -0.1). Both are now taken from vectors: the tap delay as the difference of the two edge times, and g as the peak of the stack node in the 200 ns after conn over vdis in the 200 ns before.

A shared measurement script was read as a netlist
   The step and supply benches first called their measurement loop as an ngspice script found on the source path. ngspice read the file as a circuit ("No circuit loaded") and the first full run of the step bench lost its figures after nine minutes of simulation. The loop is now written in each deck's own control section.

Tests leaked a temporary folder into each other
   Run in one interpreter, the logic tests changed and then deleted tcltest's temporary folder, and the tests that followed in other files could not write their inputs. Each test file now runs in its own interpreter.

Bench vectors moved bit as set fell
   The first DAC vectors changed bit in the gap between set and share, on the same edge where set fell. The local decode (set and bit for the high switch, set and not bit for the low one) then glitched, and in one mismatch sample of thirty at tt it pulled C1 from 1.8 V to 1.57 V at code 511, which read as a DNL of 29.5 LSB. The vectors now move bit only in the gap after share, as the sequencer does, and a test checks that bit never moves at an edge of set. The DAC relies on this rule, which the logic bench also checks.

Switch edges of VDD swing moved the node's start
   A common shift of the node's start moves the ratio by about 0.147% per millivolt, so charge that a switch edge of VDD swing puts on the node counts even where it is the same for the three codes. In node-bench runs at tt (27 C, select 4, role 0, schematic netlists, reltol 1e-5, 100 ns, abstol 1e-15, vntol 1e-9, chgtol 1e-18), the conn nfet of W = 16 um shifted every start by +4.9 mV between 1.62 and 1.98 V (about +0.72% of ratio), and the enable edge of the PMOS legs (gate from vdd to vss over a well on node) took 6.27 mV from the node at 1.62 V and 7.98 mV at 1.98 V (about -0.2%). With the conn nfet at W = 16, 8, 4 and 2 um (L = 0.25 um) the node bench gave 2.02, 0.17, 0.88 and 1.51 %/V. The 0.17 %/V at 8 um is a cancellation of the two edges, which depends on how many PMOS legs the select enables. With conn at 4 um and the leg gate inverters of legs 0 to 4 moved to a fixed 1.8 V supply (a study netlist, not a circuit), the figure was 0.15 %/V, and the drop at leg enable was 7.07 mV at 1.62 V against 7.13 mV at 1.98 V. A dummy PMOS of the switch's size with the opposite gate edge made the drop the same at both supplies (1.41 mV) but gave 0.53 %/V. None of these was run at ss_cold or ff_hot, and the DAC's rows were not run with a smaller conn switch, so the circuit is unchanged. The next attempt gives the PMOS leg switches a gate swing that does not follow VDD (or a half-size dummy) and a conn nfet of 4/0.25, and runs the node bench at all three corners.

The nfet legs' enable edge dominated at ss_cold (attempt 3)
   Attempt 3 ran the node bench on study netlists at all three corners (role 0 unless stated, bench defaults, select from the probe: 4, 7 and 0 at tt, ss_cold and ff_hot). The committed circuit gave 6.44 %/V at ss_cold and 0.95 %/V at ff_hot, besides 2.02 %/V at tt. At ss_cold the probe picks select 7, so the nfet switches of legs 5 to 7 turn on with a gate edge of VDD swing, and that edge dominated: a conn nfet of 4 um with the PMOS leg gates on a local rail gave 5.40 %/V there, and with half-size dummies on legs 0 to 4 5.45 %/V (0.111 %/V at tt). With the conn nfets at 4 um and every leg switch a pfet (W = 0.5 um a unit, well on node) whose gate inverter runs on a local rail vg, the figure was 0.137, 0.069 and 0.110 %/V, and with both roles and the probe 0.1373/0.1373, 0.0745/0.0635 and 0.1089/0.1089 %/V at tt, ss_cold and ff_hot, with S of -0.639, -1.009 and -0.860 and a tail headroom of 478, 356 and 562 mV. At reltol 1e-6 and 15 ns steps tt and ff_hot gave 0.1344 and 0.1090 %/V. Conn nfets of 2 and 8 um with the same legs gave 0.442 and 1.116 %/V at tt. The rail vg is two nfet diodes of W = 4 um, L = 1 um fed by one unit of the bias mirror (0.24 uA) and held by a 0.8 pF MIM capacitor: 1.149 and 1.152 V at tt, 1.218 and 1.222 V at ss_cold, 1.060 and 1.064 V at ff_hot (1.62 and 1.98 V), so the switch gates swing by a level that moves 3 to 4 mV over the supply range. All legs off leak 96 pA from a node at 0.72 V at ff_hot (26 pA before), against 5.36 nA of stack current at select 1 at the threshold, and the leakage does not depend on VDD. The 128 switch wells on the node drop it by about 25 mV at enable at ss_cold, the same at both supplies, which moves the ratio itself (0.132 to 0.114 at ss_cold) and so the trimmed value of Vr. The conn drop at 300 nA and 0.7 V is 0.753 mV at 1.62 V and 0.161 mV at 1.98 V (``dac_switch`` bench, tt), which the node bench carries because the stack current flows through conn. The DAC with 4 um conn switches gave, extracted without mismatch, 0.064/0.468, 0.044/0.438 and 0.086/0.492 LSB in the two roles at tt, ss_cold and ff_hot (``signoff run signoff/mitdrop_dac.toml``), and a worst of 0.700 LSB over 30 mismatch seeds at ff_hot (0.63 LSB with 16 um). These changes are in the circuit and both layouts.

The extracted stack sets the cost of every bench
   signoff extracts one device a gate finger, so the stack's 128 units of three W = 0.5 um devices in two positions became 784 devices, and a whole-circuit deck had 5865 circuit equations. With the pfet leg switches and the gate rail the extracted stack has 973 devices. 300 us of the step bench at tt cost 154 CPU-s on the extracted stack and 25 CPU-s with the stack's schematic (1925 equations), with the other blocks the same. The node bench carries six stacks a deck. Drawing each leg's two positions as a few wide fingers, and keeping the one-clock step of the step benches, is the planned way back into the CI budget. The cross bench's code runs can also end at their crossing (ngspice `stop when` with two conditions): one run at code 512, ss_cold, 0 C, 1.62 V, select 7, took 46 CPU-s with steps of 0.65 us and 30 CPU-s with 2.6 us, and the crossings differed by 0.037% (2155.23 and 2154.43 us), which is more than the 0.03% step between codes at ss and 0 C, so the finer step stays.

A coarser step stopped the step bench at its first discharge
   A trial of the step bench with a maximum step of 0.5 us and a short save list, meant to cut its cost, ended at tt right after the first conn: the stop on v(finished) fired early and the crossing measure fell outside the record. The cause was not found, and the change was not kept, so the step benches keep the one-clock step.

The cross bench's crossings moved with the step size
   At the default abstol (1 pA) and vntol (1 uV) the cross bench at ss_cold, 0 C and 1.62 V (schematic, select 6) crossed at 3514.26 and 3517.18 us for codes 480 and 512 with steps of 1.3 us, and at 3532.50 and 3554.81 us with steps of 0.33 us, so the step between the two codes changed from 2.9 to 22.3 us. With abstol at 1e-15 A, vntol at 1 nV and chgtol at 1e-18 C the two step sizes agreed within 0.001% (3513.49 and 3515.63 us against 3513.52 and 3515.66 us). The step between the two codes was then 2.144 us at reltol 1e-5, 2.134 us at reltol 1e-4 and 2.101 us at reltol 1e-3. At reltol 1e-3 it still moved by up to 30% with vntol (1.67 to 2.42 us for vntol from 1e-7 to 1e-8 V), and on the extracted stack it was 3.21 us with chgtol 1e-18 C and 4.15 us with the default chgtol, which needs half the time points in the DAC's conversion (1031 against 2880 at ff_hot, 70 C). At ff_hot, 70 C and 1.98 V the steps between codes 448, 480 and 512 agreed within 1% for maximum steps of 6, 25 and 50 ns. A first CI run at reltol 1e-3 and the default chgtol found code 512 crossing before code 480 at ff_hot, 0 C and 1.98 V on the extracted blocks (852.22 against 853.30 us, 6 rising steps of 7), and the same two decks on a common window gave the same reversal, while reltol 1e-4 gave 845.06, 847.24 and 848.66 us for codes 448, 480 and 512. The cross bench therefore runs at reltol 1e-4, abstol 1e-15 A, vntol 1 nV and the default chgtol, with a step of 1/1600 of the expected crossing and at least 50 ns. Each run ends at its crossing. ngspice's stop condition reads only saved vectors, so a first version that did not save the flag it tested never stopped and ran every window to its end.

The step at ss_cold is too long to simulate
   At ss_cold the stack at its widest select crosses after about 43,000 clocks, so a group of twelve discharges needs about 520,000 clocks, each of them at least one analog time point, because the counter sees det only at analog points. The extracted stack had done 5 of 13 discharges after 67 CPU-minutes. The step bench now ends after its select discharge when the step would take more than 200,000 clocks, and says so, and step_corners stays undecided at ss_cold. A trial that halved the step bench's target count to save CPU time gave a ratio error of 0.51% at tt and 1.017% at ff_hot (n1 - n2 of 338 and 120 counts, four phase taps spanning 0.33 and 0.24 clocks) in the first CI run of the changed circuit, against 0.024% and 0.013% at the full count, so the count quantisation of one group then reaches the limit; the target count stays 3200.

The node bench on the extracted stack takes hours
   The node bench holds 19 circuits (the probe, r, 3r/4 and r/2 in both roles at 1.62 and 1.98 V, and role 0 with the scaled codes at 1.8 V), each with its own stack. On the extracted stack (873 device instances, one a finger) its probe alone took 3 CPU-minutes at tt, and its first deck of six circuits had not finished after 21 CPU-minutes. The bench now refuses a netlist whose stacks hold more than 4000 device instances in all (the schematic stack has 95), and node_supply stays undecided on the extracted stack. Its figures come from the schematic netlists.

The node bench stopped before the last node crossed
   The node bench first ended each deck once every detector output had fallen through half supply. On the schematic netlists of the pfet legs and the rail, a detector output fell to 0.60 V while its node was still 0.75 mV above the threshold at tt, so the run ended before that node's crossing and the bench found no crossing at all three corners. The run now ends only once every node is below its threshold and every detector output has fallen.

Phase line on the run signal
----------------------------

The mux load moved the coarse stage delays
   In the first cut of the line that delays run (24 coarse stages of two inverters at L = 3 um, a 16-tap fine line behind a binary mux tree), every tap drove its mux gate directly. A tap whose gate is open also carries every open mux node behind it, so the load of each stage followed the select bits. With all selects at 0 the stage delays ranged from 14.35 to 17.79 ns at ss, 70 C, 1.62 V (study deck of the line alone at reltol 1e-4). Every tap now drives the mux through a minimum inverter of its own, and the group steps agree within 0.05 ns.

One time step carried an edge through the fine line
   At the default reltol and a maximum step of 1 ns, ngspice took the edge through all sixteen fine stages in one step at ff, 0 C, 1.98 V, so fine codes 0 and 15 both gave 6.126 ns. At reltol 1e-4 the same deck gave 6.96 and 12.02 ns. On a later cut of the line, reltol 1e-4 agreed with reltol 1e-5 and a 100 ps maximum step within 9 ps on codes 0 to 17 and within 44 ps on the last tap (153 ns). The phase bench runs at reltol 1e-4. Note that the step bench runs the whole circuit at the default reltol with a one-clock step.

The saturation buffer slowed the last coarse tap
   Codes past the last coarse tap take the saturation path, whose buffer first hung on the last tap. Its gate made the last coarse step 0.44 ns longer than the others at ss, 70 C, 1.62 V. The buffer now hangs on a dummy stage after the last tap, which gives the last tap the load of the others, so codes past it give the delay of one more coarse step.

Model
-----

The delayed legs undid the phase dither
   Once the logic enabled the legs 16 clocks after conn, the discharge started at the legs' enable, which is clock aligned, while the phase tap still delayed conn. The tap therefore no longer moved the crossing against the clock, and the counts of a step took no phase dither at all. The tapped line now delays the logic's run signal, each leg starts on its enable and the delayed run (run_d) through a gate in the core, and conn is not delayed. run_d also returns to the logic, which calibrates the taps against the clock.

A share with fixed coefficients missed the major carry
   The model's start table first came from a serial-DAC recurrence v' = a v + b bit + c fitted to the plates after each share of codes 0 and 1023 (extracted DAC, tt, 35 C). It gave a DNL at code 512 of -0.50 and -0.80 LSB in the two roles where the conversions of 511 and 512 gave +0.47 and +0.08 LSB. The first share after the reset differs from the others by about 1 mV, because the reset's release falls on the same edge as the first set. With the first share taken as it is and a line v' = a v + c for each bit value fitted to the later shares of codes 0, 1023, 511 and 512, the lines fit within 3 to 20 uV and the table gives +0.48 and +0.09 LSB.

The node's step at the legs' start depends on the start
   When the legs start, the node steps down by charge sharing with the legs' switches and then with the cleared mid nodes, which settle over about a hundredth of the discharge. The step is 30 mV at code 512 and 19 mV at code 256 (tt, 35 C, 1.62 V), so a start lower than the recorded trajectory's cannot simply join it. The model bench runs codes 384 and 256 until the mid nodes have settled, finds where each joins the trajectory from code 512, and takes the step as a line in the start voltage for each supply.

The extracted node's ratio moves with the supply
   Six full discharges on the extracted DAC and stack at tt, 35 C and select 4 (codes 440, 330, 220 at 1.62 V and 360, 270, 180 at 1.98 V, role 0, cross bench deck) gave ratios of 0.20124 and 0.20063, 0.30% apart, where the same decks on the schematic netlists gave 0.19028 and 0.19045 (+0.09%). The model from the same corner gave crossing times within 0.1% of the six extracted runs and a ratio change of 0.28%. Through S = -0.57 this is about 1.4 %/V, four times the 0.35 %/V that the budget leaves the node, and it is the largest term of line_regulation in the model (model bench, tt, 35 C). The gain of the charge sharing at conn rises from 0.8851 to 0.8862 between 1.62 and 1.98 V on the extracted blocks, which spreads the starts by 0.13%. The change proved to be the simulator's (see "The extracted node's ratio change was the simulator's").

The extracted node's ratio change was the simulator's
   The six discharges above ran at the cross bench's tolerances (reltol 1e-4, abstol 1e-15 A, vntol 1 nV, default chgtol) with a maximum step of 39.5 ns, and at 1.62 V their crossings were not converged. The maximum step mattered more than reltol. Code 440 crossed at 170.760 us there, against 170.731 us at reltol 1e-5 and at reltol 1e-6, both with a maximum step of 19.75 ns, while codes 330 and 220 moved by 2.5 and 8.5 ns and the crossings at 1.98 V by 1.3 to 6.7 ns. The ratio read from the crossings of fixed levels drifted from 0.20077 at 0.26 V to 0.20148 at 0.165 V at 1.62 V, but held within 0.00003 at 1.98 V and at every tighter setting. In the same runs with the schematic DAC, codes 440 and 220 drifted apart by 19 ns between 0.26 and 0.17 V while every node of the stack and the detector agreed between them within 6 uV at each level, so no state of the circuit carried the drift. The table gives the same six discharges (cross bench deck, tt, 35 C, select 4, role 0) for the four pairings of schematic and extracted blocks. The change is the ratio at 1.98 V over the ratio at 1.62 V, less one.

   .. list-table::
      :header-rows: 1

      * - DAC
        - stack
        - reltol
        - max step
        - ratio at 1.62 V
        - ratio at 1.98 V
        - change
      * - extracted
        - extracted
        - 1e-4
        - 39.5 ns
        - 0.20125
        - 0.20062
        - -0.312%
      * - extracted
        - extracted
        - 1e-4
        - 19.75 ns
        - 0.20071
        - 0.20060
        - -0.057%
      * - extracted
        - extracted
        - 1e-5
        - 39.5 ns
        - 0.20074
        - 0.20059
        - -0.078%
      * - extracted
        - extracted
        - 1e-5
        - 19.75 ns
        - 0.20068
        - 0.20059
        - -0.045%
      * - extracted
        - extracted
        - 1e-6
        - 19.75 ns
        - 0.20069
        - 0.20059
        - -0.048%
      * - schematic
        - schematic
        - 1e-4
        - 39.5 ns
        - 0.19028
        - 0.19046
        - +0.097%
      * - schematic
        - schematic
        - 1e-5
        - 19.75 ns
        - 0.19035
        - 0.19037
        - +0.013%
      * - extracted
        - schematic
        - 1e-4
        - 39.5 ns
        - 0.19074
        - 0.19074
        - +0.001%
      * - extracted
        - schematic
        - 1e-5
        - 19.75 ns
        - 0.19079
        - 0.19066
        - -0.067%
      * - schematic
        - extracted
        - 1e-4
        - 39.5 ns
        - 0.20157
        - 0.20123
        - -0.169%
      * - schematic
        - extracted
        - 1e-5
        - 19.75 ns
        - 0.20118
        - 0.20123
        - +0.027%

   At converged settings the extracted blocks change the ratio by -0.045%, about 0.22 %/V of Vr through S = -0.57, inside the 0.35 %/V that the budget leaves the node, so the blocks are unchanged. Taking coupling capacitors out of a copy of the extracted stack at reltol 1e-4 moved the figure anywhere from -0.18% to +0.11%, and runs at that setting cannot point at an element. The extracted stack alone adds 0.014% to the schematic's change. Most of the rest comes with the extracted DAC, whose starts before the legs' start differ between the supplies at matched codes by 0.003% in V1 - V3 and by -0.04% in V1 - V2, of which -0.017% is already on the plates. This points at the DAC's own error at codes 330 and 270 in one role, a share of its ratio error that the role swap averages. The starts therefore carry no spread from the charge sharing at conn, and the gains of 0.8851 and 0.8862 are coefficients of the model bench's fit of the start in the plate. The model bench takes its records at reltol 1e-4, and its line regulation has not been run again at the tighter setting.

   At 35 C and reltol 1e-5 with 19.75 ns steps, the extracted blocks gave -0.057% at ff_hot (select 2 by the select rule), and -0.056% at reltol 1e-6, about 0.18 %/V through S = -0.86. At ss_cold (select 7) they gave +0.166%, and +0.175% at reltol 1e-6, 0.46 to 0.48 %/V through S = -1.01 and above the node's budget. The schematic gave -0.094% there, the extracted DAC with the schematic stack +0.021% and the schematic DAC with the extracted stack +0.625%. With all 128 units the node drops within 1 us of the legs' start by 55 mV from code 180 at 1.98 V on the extracted blocks (42 mV on the schematic), and that discharge crosses 15 us after the legs' start, before the mid nodes have settled, while the lowest start at 1.62 V crosses after 61 us. The ss_cold figure is therefore set by the settling after the legs' start (see "The model's start correction fails at ss with all legs"). A copy of the extracted stack without its 142 coupling capacitors on the leg and mid nets (709 fF in all, most of it between mid and vss and between leg and mid) gave -0.013% with the schematic DAC, against +0.625% with them, so the wiring of the leg and mid nets is the element at ss_cold. The blocks are unchanged, and a stack whose units carry less wiring on those nets is the next attempt.

The node bench's mismatch seeds put each code on another die
   With 10 fixed mismatch seeds at tt the node bench gave figures from 0.35 to 268 %/V, and in 4 seeds the crossing from code r came after that from 3r/4. Each code runs in a circuit of its own, and under mismatch each circuit is another die, with its own stack current, so the three crossing times do not belong to one ratio. The bench without mismatch is unaffected (0.135 %/V at tt in the same run). A mismatch spread needs the three discharges of a ratio on one circuit, one after another, and is not measured.

The model's start correction fails at ss with all legs
   At ss and 35 C with select 7 (128 units), the step at the legs' start found by the settling runs was 107 mV at code 384 and 65 mV at code 256 (1.62 V), against 27 and 20 mV at tt with select 4, because the mid nodes of all 128 units take their charge from the node. Against six full discharges on the extracted blocks (codes 440, 330, 220 at 1.62 V and 360, 270, 180 at 1.98 V), the model's crossings were -0.15%, +1.0% and +18.7% off at 1.62 V, so the straight line of the step in the start does not reach below code 256 there. The model's figures at ss_cold (32 to 57 %/V) and ff_hot (2.4 to 35 %/V) are therefore not measured. At tt and 35 C, select 4, the same comparison gave 0.1% or better at every code. A model of the node needs either discharges recorded from several starts or the legs' mid nodes as a state of their own.

Several circuits in one deck made the operating point slow
   The operating point of three whole node chains (extracted stack) in one deck took 197 CPU-s and of six 823 CPU-s, against 15 CPU-s for one chain, and six phase lines took about 150 CPU-s against about 3 CPU-s for one. The model bench therefore runs one chain or one line a deck. The node bench and the supply bench still put several circuits in one deck, which is likely part of their cost on the extracted stack.

The co-simulation's output lag defeats the tap calibration
   The step bench's co-simulation lags every logic output by 200 ns (see "Time reversal in the co-simulation"), so the round trip from run to run_d that the logic's calibration times was more than two clocks at tap 0, and the calibration failed at tt (first tap past one clock and taps a clock both 0). The step bench sets the calibrated taps from the phase bench at tt (96 and 112) and keeps the line still until the step. The calibration itself runs in the logic bench with the model.

A trial whose lowest start trips at the legs' start misleads the search
   The model bench at tt and 0 C (runs of 2026-12-23, make model-sim) returned r of 242 to 249 from 1.62 to 1.80 V, where the same model with exact times gave 305 to 339. In the trial r = 256 the lowest code, 128, starts about 19 mV above the threshold at 1.70 V, and the step at the legs' start takes the node below it, so det falls 19 clocks after conn. The logic takes that count as a crossing, the ratio of the trial comes out small, and the trial bit is dropped. Above 1.80 V the start clears the step and the searches agree. A discharge that ends within a few clocks of the legs' start carries no count of the stack, so the logic is to take it as no crossing (r too small), and the model bench is to be run again with that change.

Code 768 as the model's top start
   At 70 C the searches reach r above 512 (up to 544 at tt and 1.62 V), beyond the recorded trajectory from code 512. A trial run with the trajectory from code 768 and the step fitted at codes 512, 384 and 256 put the start of code 768 off the straight line of the other starts (the conn nfet no longer passes it fully at 1.62 V), and once that start was left out of the line the model's line regulation at tt and 27 C moved from 2.26 to 4.53 %/V, with no transistor run to show which is right. The model bench keeps code 512 as its top start, the setting that six transistor discharges checked at tt and 35 C, and r above 512 lies outside its table.

The detector's noise jittered the crossings
   The .noise estimate at the trip point (``benches/noise.sp`` on a copy of the configuration with the deck added) gave 69.9, 56.9 and 122.4 uV rms at tt, ss_cold and ff_hot from 1 Hz to the detector's bandwidth of 315, 223 and 911 kHz. About 60% of the noise power at tt came from the channel noise of the nfet load mirror and about 20% each from the input pair and the divider. A crossing does not see the band that .noise integrates, so the jitter was measured in transient runs of the detector with its bias and divider (gmin 1e-15, reltol 1e-5, runs outside the benches). The node is a 2 pF capacitor charged 1 Vs above vth and then discharged by a constant current, and a seeded piecewise-linear source in series with the input carries the input-referred density from .noise between 1 Hz and 10 MHz. The table gives the spread of the falling edge of det over 20 seeds and the input noise that it implies at the ramp rate. With 20 seeds each figure is known to about 16%.

   .. list-table::
      :header-rows: 1

      * - corner and ramp
        - first cut
        - 1 pF across M3
      * - tt, 0.3 V/ms
        - 383 ns, 115 uV
        - 161 ns, 48.3 uV
      * - ss_cold, 0.04 V/ms
        - 1499 ns, 59.9 uV
        - 517 ns, 20.7 uV
      * - ff_hot, 4 V/ms
        - 43.8 ns, 175 uV
        - 20.2 ns, 80.9 uV

   A MIM capacitor of 1 pF now sits across M3, from the tail to out1. Once the node has crossed, out1 integrates the pair current, so the detector averages its noise over its own delay. The delay from the node's crossing of vth, static offset included, is 1.446 us at tt and 0.3 V/ms, -10.14 us at ss_cold and 0.04 V/ms and 0.292 us at ff_hot and 4 V/ms, against -2.536, -19.30 and -0.424 us before. Starts 1 Vs and 5 Vs above vth give the same delay within 1 ns at each ramp, and reltol 1e-6 with 2.5 ns steps gave the same delays at tt and ff_hot. ``benches/noise.sp`` now gives 22.4, 17.4 and 45.7 uV to bandwidths of 25.8, 15.2 and 112 kHz, which understates what a crossing sees at tt and ff_hot.

   A larger capacitor integrates longer. In the same transient runs 2 pF gave 40.2, 18.7 and 78.2 uV and 3 pF gave 30.5, 16.2 and 72.5 uV at the three ramps. With more capacitance, however, out1 reaches its clamp after conn only once the legs have started. While out1 slews, the output conductance of M5 shifts the pair's current split, and the tail's last step as out1 settles moves the node through the pair's gate. With the node charged from a 2 pF plate through a 20 kOhm conn switch and the legs left off, a start 1 Vs above vth moved after the legs' start (16 clocks after conn) by -20, -16 and -12 uV with the first cut at ss_cold, tt and ff_hot, by -6, -17 and -22 uV with 1 pF, by -93, -87 and +5 uV with 2 pF and by -114, -133 and -24 uV with 3 pF. A start 5 Vs above vth moved by +14 to +56 uV in every case. This charge acts like an error of the lowest start, so 1 pF is the largest capacitor that leaves the term at its present size. With the legs enabled 64 clocks after conn, 3 pF would settle in time (within 3.6 us at ss_cold). At ff_hot a larger capacitor helps little, because the first stage there has a gain of only about 22 (M3 has 190 mV across it and 0.29 uS of output conductance), and the crossing is decided within about a microsecond.

   The load mirror's noise did not fall in stronger inversion. Loads of lvt devices with W/L = 8/4, 4/8 and 4/16 gave 71.7, 71.0 and 68.7 uV at tt and a regular-Vt load of 16/4 gave 76.2 uV, while the higher Vgs took the pair's drain headroom at ff_hot and 1.62 V (Vsd of M2 at the threshold fell from 156 mV to 126, 67, 46 and 66 mV). A degenerated load has no room at ff_hot for the same reason. The pair and the tail are unchanged, so the node sees the load that the node bench measured, and the operating point and the current are the same as before.

   The offset sigma is 2.03, 2.00 and 2.06 mV over 50 seeds at tt, ss_cold and ff_hot, and the bias starts in 7.66, 9.08 and 5.38 us (``signoff sim`` of the offset and startup benches). The rise from a cleared input at 70 mV overdrive grew from 0.19 us to between 0.43 and 0.78 us over the seeds and the three corners, and to 0.75 us at ss_cold for a start 1 Vs above vth through the conn switch, which leaves T_ARM at 64 clocks. At tt the up and down trips at 1 mV/us now lie 4.3 to 5.3 mV apart (0.81 mV before), which is the longer delay at that rate. The node bench on the schematic netlists gives 0.1368, 0.0463 and 0.1166 %/V at tt, ss_cold and ff_hot with the capacitor and 0.1349, 0.0675 and 0.1206 %/V without it (``signoff sim`` of a copy of the configuration without the drawn views).

   A trial's ratio error from a crossing jitter v is about 1.3 v/(f Vs sqrt(M)), where f is (n1 - n2)/n1 and M = 2^17/n1 is the number of repeats. To hold 0.03% this asks for about 25 uV at ff_hot and 4 V/ms, about 4 uV at tt and 0.3 V/ms and about 0.6 uV at ss_cold and 0.04 V/ms, where M is about 5. The discharge carries shot noise of its own that no detector removes. A current noise of about qI from the two diodes of a leg gives an equivalent of sqrt(q Vs/(4 C)), which is 40, 36 and 48 uV for 2 pF at tt, ss_cold and ff_hot. .noise of a stack held at the threshold by a current source (2 pF, with 10, 100 and 3 units for crossings of about 230 us, 1.7 ms and 20 us) gave 30.3, 4.4 and 51.3 uV from 1 Hz, so the kit's model puts far less noise into deep subthreshold than shot noise does. From the node alone a trial of 2^17 counts then keeps about 0.3% of noise in the ratio at tt and about 2% at ss_cold. The relative jitter of one discharge does not depend on its length, so this term falls only with more repeats, that is with a larger count or shorter discharges.

The CI passed its CPU budget
   With the 384-tap phase line in the whole circuit the step bench took 71 CPU-minutes (33 at tt, 25 at ff_hot, 13.5 for the probe at ss_cold alone), and the flow and the longer logic tests added about 15, so the CI runs of 2026-12-23 took 232 and 250 CPU-minutes against about 180. The model bench was kept out of the configuration for the same reason. The ss_cold probe, which only finds that the step is too long to simulate, and the cross bench's full-conversion select probe are the first candidates to cut.

The cross bench expanded its netlist once for every code
   ngspice spends 14 to 30 CPU-s (with ``rusage all``, depending on the load of the machine) only expanding the kit's device subcircuits of the extracted node chain, about as long as one discharge at 70 C. The cross bench ran each of its nine discharges in a process of its own. It now runs its eight codes in one process, changing the bit source with ``alter`` between transients, each of which starts from its own operating point. At tt, 70 C and 1.98 V the eight crossings came out equal to those of separate runs within 1 ns (19.255 us at code 512), and on one otherwise idle core the shared process took 33 CPU-s a code against 62 CPU-s for a separate run. Device bypass (``.option bypass=1``) saved nothing on the same deck. The step bench's probe at ss_cold also ran its whole discharge of about 43,000 clocks only to find the step too long. It now ends once its count alone puts the step over the bench's limit (about 16,500 clocks), and took 8.6 CPU-minutes instead of 13.5.

A longer analog step lost a discharge in the step bench
   The step bench's transient takes at least one point a clock (66,368 points at tt), because ngspice's largest step defaults to the 62.5 ns print step. A trial with a largest step of 250 ns at tt took 10,431 points, but the logic, which sees det only at analog points, ended the second discharge as no crossing (n2 = 0). The bench keeps the step of one clock.

A settling run ended just short of its reading
   The model bench read each settling run at its own stop time, which the deck writes rounded to four digits, so at ff_hot the last point fell a few picoseconds short and the bench stopped with "outside the record". The runs now stop 2% after the reading.

Every discharge of the model bench expanded the netlist again
   The model bench ran 18 ngspice processes a point, and each spent 9 to 30 CPU-s expanding the kit's device subcircuits of the extracted stack before its transient. The node chain is now one circuit for all the discharges of a point. Each run sets the supply with ``alter vsup dc`` and every control with ``alter @v...[pwl]``, from levels written as numbers, because neither the cells nor the deck read the parameter vdd. The six runs of the phase line share one process the same way. At tt and 35 C the tables of the shared processes came out equal to those of separate runs within a part in 10^6 and every figure of the bench was the same, and the point took 284 CPU-s against 533 CPU-s for the separate runs started beside it. The select discharge keeps a process of its own. Its result sets the select of every other run, and it runs at 35 C, which ``option temp`` cannot reach because the kit's resistors read ``temper`` when the netlist is parsed.

The start bends against the plate
   A line from the DAC plate before conn to the node's level before the legs' start left residuals of up to 0.33 mV over codes 512, 384, 256 and 160 at tt and ss (35 C), curved in the same way at every supply. A parabola leaves 0.03 mV, and the start table uses it.

The DAC table misses the history of the bits
   The share lines fitted to codes 0, 1023, 511 and 512 put the plates of codes 440, 330 and 220 0.08 to 0.14 mV above the DAC's own conversions (extracted DAC alone, tt, 35 C, 1.62 V). A share with bit 0 after a 1 ends about 0.1 mV below the line for bit 0, and the share after it is still low, which a line for each bit value cannot follow. Lines fitted also to codes 341 and 682 bring those codes within 0.05 mV but put code 511 0.1 mV off, which moves the DNL at 512 by 0.08 LSB, so the table is unchanged. The error makes the model 0.08 to 0.15% late at the lowest of the six check codes at tt and ff_hot.

The node from full discharges at five starts
   The model bench now runs full discharges from codes 512, 384, 256, 192 and 160 at each supply, after conversions cut to bits 5 to 9. The discharge from code 512 gives the trajectory. Above the level that it holds once the legs' mid nodes have settled, its times continue along t = a + b exp(-v/c) through three settled points, so the trajectory reaches the start. The settling time (0.02 us at ff to 1.2 us at ss with select 7, 35 C) is where the discharge from code 384 begins to keep a fixed offset in time against it. Each discharge is then placed on this trajectory by its own crossing time, which gives the step at the legs' start for its start, and the model interpolates the step between the five starts with a monotone cubic. Started from the transistors' own levels before the legs' start, the model gave the six check discharges within 0.03% at tt and ff_hot and within 0.07% at ss except at the two lowest codes (+0.21% and -0.62%). A point took 8 to 11 CPU-minutes on a loaded machine, most of it in the fifteen discharges.

At ss the discharge from code 160 trips at once
   At ss with select 7 the node from code 160, which starts 62 to 76 mV above the threshold, falls below it within the step at the legs' start at every supply, so the discharge fixes no step. For such a start the bench continues the line through the two starts above it. Near this limit one millivolt of start moves the crossing by about 2.4% (code 180 at 1.98 V crosses 26.7 us after conn, against 50.5 us from code 512), so the model's errors at the lowest codes in use at ss are larger than elsewhere.

The check codes magnify crossing errors in the ratio
   With codes 440, 330 and 220 the difference of the first two crossings is about 5% of either, so an error of 0.025% on the second crossing moves the ratio by 0.4%. Started from the transistors' own levels, the model's crossings at tt and 35 C were within 0.03% of the six check discharges, yet its ratio was 0.37% low at 1.62 V and 0.03% high at 1.98 V, and it gave a ratio change between the supplies of +0.08% where the transistors gave -0.31%. Through S of about -0.6 this is about 1.8 %/V of line regulation, so the model's line regulation is not measured to better than about 2 %/V until its crossings agree within about 0.002%. Interpolating the step with one quartic through the five starts instead of the monotone cubic changed the ratio change by 0.05%.

No search target keeps r inside the table at every temperature
   With target 760, r passed 512 at 70 C and 1.62 V at every corner, and at ff_hot already at 35 C, so those searches ran outside the model's top start and returned 1023. Target 940 keeps r at or below 492 at 70 C and 1.62 V (ff_hot, 461 at tt, 413 at ss), but it lowers r by about a quarter everywhere. At tt and 0 C r then falls to the point where the trial's lowest start, r/2, trips at the legs' start, so every search ends at 253 to 255 and the line regulation is 53 %/V, against r of 280 to 342 and 2.4 %/V with target 760 on the same tables. At ss with select 7 the step at the legs' start is 60 to 80 mV, so r/2 trips below about 330 and the searches at 0 C end at 325 to 337 with either target (46 %/V), and at 35 C at 317 to 327 with target 940. The range of r over 0 to 70 C and the supply is about twice, while the room between the trip of r/2 at ss and 512 is about 1.4 times, so one target cannot serve every corner and temperature with the present step at the legs' start. The model bench runs with target 940, which keeps its 70 C figures inside its table.

A discharge halted before the detector fell
   The node runs halt once the node is below 0.95 of its threshold, and the bench reads the detector's delay from the same run. At ss_cold, 70 C and 1.62 V the node passed that level before det fell, so the bench stopped with "no fall through 0.81". The runs now halt only once det is low as well.

The second attempt at line regulation
   With the node from five full discharges and target 940, the model misses 1.5 %/V at every corner (model bench runs of 2026-12-23, see ``signoff/pending``). Three causes stand out, in order of size. First, the range: the search needs r to move by about twice over 0 to 70 C and the supply, but the trial's lowest start r/2 trips at the legs' start below about r = 255 at tt and 325 at ss, and the recorded trajectory and the conn nfet end at code 512. A target scan on the same tables (760, 800, 840, 880 and 940, model harness runs outside the bench) found no target that keeps every search inside. Second, the precision of the tables: they are taken at reltol 1e-4, where the extracted node's ratio change with the supply came out 0.3% instead of 0.045%, so the node term of each figure is not measured. Third, noise that the model leaves out: the crossing jitter of the detector and the node's shot noise leave about 0.3% of ratio noise in a trial at tt, several LSB of r. A third attempt must widen the range (a smaller step at the legs' start, which scales as the capacitance of a unit over its current and the crossing target, or a conn switch that passes starts above code 512), take the node's tables at reltol 1e-5 with steps near 20 ns, and average more repeats of shorter discharges for the same count, since the ratio noise of one discharge does not depend on its length.

The step's ratio error at ff_hot rose with the quieter detector
   With the detector's 1 pF capacitor the step bench's counter ratio at ff_hot came out 0.69% from the node's crossing-time ratio (CI run of 2026-12-23 at 8de1900), against 0.0014% before, while tt moved from 0.0064% to 0.062%. The detector's longer delay added about 12 counts to every discharge at ff_hot (n1 2558 to 2608 over four repeats), the node's ratio moved by 0.16% through the detector's changed load, and N1 - N2 of the group moved from 235 to 237 counts. One count of that difference is 0.42% of the ratio, so with one group of four repeats at select 1 the figure is set by count quantisation and sits within a count of the 1% limit. A step bench run at ff_hot at reltol 1e-5 (a copy of the configuration, ``signoff sim`` of 2026-12-23) passed the bench's 90-minute limit after 11 of the step's 12 discharges, so it gave no figure; in those 11, each of the three n1 came out 651 against 652 at the default tolerance, three of the four n3 403 against 404 and the three n2 the same, so the tolerance moves single counts by one and the figure is not measured to a tenth of its margin. The remedy is more repeats in the bench's step (step_search_groups), which the transistor run time does not yet allow.
