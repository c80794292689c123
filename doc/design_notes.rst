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

Multi-finger PMOS stopped the simulator
   pfet_01v8 with W = 4 um and nf = 4 or nf = 8 stops ngspice with the BSIM4 fatal error "Vsat at current temperature is not positive". Ratioed devices are repeated single-finger instances (detector and bias), and the stack legs use the kit device's mult.

DAC
---

Wire estimate unbalanced the top plates
   With the stack as the DAC's load, the stack's own estimate for the run of vdis to the conn switch (5 fF) had no partner on C1. The dac bench at tt gave a ratio error of -0.196% and a DNL of 0.93 LSB at the major carries. C1 now carries a dummy run of the same length (its wire estimate is 10 fF against 5 fF local on vdis), which gave 0.055% and 0.35 LSB (``signoff sim signoff/mitdrop.toml dac --corner tt --samples 0``).

Dummy switch leaked into vdis when hot
   The dummy of the set-high switch on vdis had its far end on vdd. Its PMOS, with its gate at vdd, pushed 345 pA into vdis at tt and 35 C and 2.3 nA at 70 C, against a stack current of a few nA at ff_hot, so selects 1 and 2 never crossed at ff_hot in the cross bench. The dummy's far end is now on vss.

Detector and bias
-----------------

Input pair too small for 3 mV
   At 8 um2 a device the offset sigma was 3.19 mV over 30 seeds. The kit's PMOS matching constant (5.856 mV um) gives 2.93 mV from the pair alone at that size. The pair and the load are now 16 um2 each, which gives 2.13 mV over 50 seeds at tt (``signoff sim signoff/mitdrop.toml offset --corner tt --samples 50``).

Slow second stage moved the trip with the ramp rate
   With the second-stage device at W = 1 um, L = 8 um (67 fF on the first-stage output), the up and down trips were 3.4 mV apart at 1 mV/us. It is now W = 0.5 um, L = 4 um at the load's current density, so the skew is 0.81 mV and the mean offset -0.05 mV at tt.

Start-up pull-up drew current after start
   A leakage pull-up on the start-up node (pfet W = 1 um, L = 0.15 um, gate on vdd) drew 32 nA at ff_hot once the loop ran. It was removed. The coupling capacitor alone starts the bias on 10 us, 1 ms and 100 ms ramps at every corner.

A bias that never starts could pass the start-up figure
   A final current near zero lies within 10% of itself, so the startup bench first requires at least 0.2 uA at the end of each ramp, and prints no figure otherwise.

Logic and co-simulation
-----------------------

An unknown det froze the counter
   adc_bridge with in_low below in_high gives x between the two, and an x on det held the counter still (19539 counts where 19584 were right in the co-simulation trial). The benches use one threshold at vdd/2.

Reset and the first set on one edge
   The first set rose on the edge where rst fell, which would overlap the reset and set switches. The sequencer now waits one clock with rst low before the first bit.

A deck's own vdd overrides the corner
   A ``.param vdd`` line in a deck replaces the value signoff sets for the corner. Decks that run at the corner carry no such line.

Time reversal in the co-simulation
   The Icarus co-simulation cannot step back, and ngspice printed "time reversal" errors wherever it rejected an analog step after the logic had already advanced (at the first clock edge and where the counter stopped). The d_cosim model is declared irreversible, so that it runs only on accepted steps, and its output delay is raised so that a shortened step still ends after the logic's time.

Bench vectors moved bit as set fell
   The first DAC vectors changed bit in the gap between set and share, on the same edge where set fell. The local decode (set and bit for the high switch, set and not bit for the low one) then glitched, and in one mismatch sample of thirty at tt it pulled C1 from 1.8 V to 1.57 V at code 511, which read as a DNL of 29.5 LSB. The vectors now move bit only in the gap after share, as the sequencer does, and a test checks that bit never moves at an edge of set. The DAC relies on this rule, which the logic bench also checks.
