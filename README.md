# mitdrop

mitdrop is a virtual voltage reference macro for a SKY130 wearable biopotential chip that runs from a harvested rail of 1.62 to 1.98 V. In place of a bandgap it produces a 10-bit number r, and the implied voltage Vr = r·VDD/1024 is a fixed multiple of kT/q. The digital core scales its ratiometric ADC readings by Vr/r.

A serial charge-redistribution DAC sets a 2 pF node to a code times VDD/1024. A stack of diode-connected pfet_01v8 pairs discharges the node in subthreshold, and a detector stops a 16 MHz counter when the node falls through a res_high_po fraction of the supply. Three discharges at codes r, 3r/4 and r/2 give the ratio (n1 - n2)/(n1 - n3), which is free of the threshold, the detector delay, the clock and the stack's current scale. A search drives r until the ratio meets a target set at pins. The virtual reference concept is that of "A Digital-Based Virtual Voltage Reference" (IEEE Transactions on Circuits and Systems I, 2015), Section III.C, and the capacitor and diode-stack discharge is that of "Design and silicon implementation of virtual voltage reference circuits" (master's thesis, Politecnico di Torino, 2022), Sections 3.2 and 3.3.

```
 clk, rst_n, start, sel, target, test pins
        |
  mitdrop_logic (SystemVerilog): step, sequencer, counter, select decode
        | rst set bit share clr conn phase[3:0] leg_en[7:0]      ^ det
  mitdrop_core (SPICE) --------------------------------------------|-----
  | input drivers on vdd                                           |    |
  | mitdrop_phase -> conn_d                                        |    |
  | mitdrop_dac  C1 <share> C2 = vdis --conn_d-- mitdrop_stack     |    |
  |                                                top ---> inp     |    |
  | mitdrop_divider  vth ------------------------------> inm  mitdrop_detector
  | mitdrop_bias  beta multiplier, start-up ---> pbias -------------^    |
  -----------------------------------------------------------------------
```

The six leaves are xschem schematics in `xschem/`, the core that joins them is `spice/mitdrop_core.spice`, and the logic is in `rtl/`. The search controller, the test mode, the real-number model and the layout are not built yet. They are listed in `signoff/pending`.

## Results

Every figure below is from the schematic netlists (no block is drawn yet), from the CI run (`.ci/run`, which calls `signoff run signoff/mitdrop.toml`) of 2026-12-21 on a clean clone, unless another command is named. Limits are the specification's.

| row | figure | limit | status |
|---|---|---|---|
| step_typical | counter ratio against crossing-time ratio 0.077% at tt | 1% | met |
| step_corners | 0.077% (tt), 0.075% (ss_cold), 0.34% (ff_hot) | 1% | met |
| ratio_supply | ratio at 1.62 V against 1.98 V, 1.85% at tt | 3% | met |
| analog_current | 2.39 uA at tt, 1.8 V (1.92 uA ss_cold, 4.08 uA ff_hot) | 8 uA | met |
| detector_offset | sigma 2.02 mV over 50 seeds at tt | 3 mV | met |
| bias_startup | 9.04 us from the start of a 10 us ramp, worst at ss_cold | 15 us | met |
| cross_monotonic | 7 of 7 rising steps at every corner, supply and temperature | 7 | met |
| cross_512 | 13.5 us (tt) and 14.1 us (ss_cold) at 70 C and 1.98 V; 29.1 to 2921 us elsewhere | 25 us to 4 ms | not met, pending |
| dac_dnl | largest DNL at the major carries 0.55 LSB over 30 seeds at tt; systematic ratio error within -0.029% to 0.057% | 1 LSB | met |
| line_regulation, model_agreement | model not built | 1.5 %/V, 3% | pending |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs (`make logic-bench`) | 0 | met |
| flow_* | flow not run | | pending |

The simulated ratio itself moves by about 1% between runs whose time steps differ (1.19% and 1.85% for ratio_supply in two runs that differed only in the bench's start-up), so ratio_supply is met with less margin than it seems. The step figures are for one group of four repeats, with the select chosen by a first discharge so that the crossing lies near 200 us (4 at tt, 7 at ss_cold, 0 at ff_hot). The charge-sharing gain g at conn (peak of the stack node after conn over vdis before) was 0.960 at tt, 0.895 at ss_cold (select 7) and 0.978 at ff_hot. The 16 phase taps span 1.17 clocks at ff_hot, 1.55 at tt and 2.32 at ss_cold (`signoff sim signoff/mitdrop.toml phase`).

The stack unit is three pfet_01v8 (W = 0.5 um, L = 0.15 um) in parallel in each of its two devices. `make unit` sweeps one diode-connected device at half the stack voltage with gmin at 1e-15 S and gives, at tt and a threshold of 0.18 V:

| temperature | Vs at the threshold | current at the threshold |
|---|---|---|
| 0 C | 69.3 mV | 7.67 pA |
| 27 C | 80.3 mV | 67.8 pA |
| 70 C | 100.5 mV | 964 pA |

The code-512 crossing time spans 122x (tt), 241x (ss) and 65x (ff) from 0 C and 1.62 V to 70 C and 1.98 V in `make unit`, against a window of 160x, so the short end of cross_512 cannot be met at ss with a select in steps of 2x.

## Use

The tools come with the machine: xschem, ngspice with its Icarus co-simulation, Icarus Verilog, Verilator, Tcl with tcllib, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off tool that the project needs. `signoff run signoff/mitdrop.toml` runs every bench at every corner. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`.

Run the whole circuit at typical, one search step with its counts, ratio and current:

    make step

Run the tests:

    make test

`make unit` prints the stack unit's characterisation, `make gain` the charge-sharing gain at conn, `make legs` the ratio change of the node alone between 1.62 and 1.98 V, and `make stack-crossings` the same at the crossings of the specification's ranges. `make layout` draws the DAC and the stack into build/layout, `make layout-png` renders the plots in doc/, and `make layout-plates` prints the DAC's extracted top-plate capacitances. `.ci/run` installs what is missing, builds, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Documents

- `doc/datasheet.rst`: ports, operation and figures
- `doc/design_review.rst`: the cases found in the plan and what covers each
- `doc/design_notes.rst`: design failures met, with cause and fix
