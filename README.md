# mitdrop

mitdrop is a virtual voltage reference macro for a SKY130 wearable biopotential chip that runs from a harvested rail of 1.62 to 1.98 V. In place of a bandgap it produces a 10-bit number r, and the implied voltage Vr = r·VDD/1024 is a fixed multiple of kT/q. The digital core scales its ratiometric ADC readings by Vr/r.

A serial charge-redistribution DAC sets a 2 pF node to a code times VDD/1024. A stack of diode-connected pfet_01v8 pairs discharges the node in subthreshold, and a detector stops a 16 MHz counter when the node falls through a res_high_po fraction of the supply. Three discharges at codes r, 3r/4 and r/2 give the ratio (n1 - n2)/(n1 - n3), which is free of the threshold, the detector delay, the clock and the stack's current scale. A search drives r until the ratio meets a target set at pins. The virtual reference concept is that of "A Digital-Based Virtual Voltage Reference" (IEEE Transactions on Circuits and Systems I, 2015), Section III.C, and the capacitor and diode-stack discharge is that of "Design and silicon implementation of virtual voltage reference circuits" (master's thesis, Politecnico di Torino, 2022), Sections 3.2 and 3.3.

```
 clk, rst_n, start, sel, target, test_en, test_code
        |                                             r, done, error, count
  mitdrop_logic (SystemVerilog): search, step, sequencer, test mode, tap calibration, select
        | rst set bit share swap clr conn run phase[8:0] leg_en[7:0]      ^ det, run_d
  mitdrop_core (SPICE) ----------------------------------------------------|------
  | input drivers on vdd                                                   |     |
  | mitdrop_phase: run -> 384 taps -> run_d --> leg gates (leg_en and run_d) |     |
  | mitdrop_dac  C1 <share> C2, each with its conn switch --> node         |     |
  | mitdrop_stack on node, its gate rail from pbias    node ---> inp       |     |
  | mitdrop_divider  vth --------------------------------------> inm  mitdrop_detector
  | mitdrop_bias  beta multiplier, start-up ---> pbias --------------------^     |
  -------------------------------------------------------------------------------
```

The six leaves are xschem schematics in `xschem/`, the core that joins them is `spice/mitdrop_core.spice`, the logic is in `rtl/` and the real-number model of the core is `model/mitdrop_core_model.sv`. C1 and C2 trade roles on alternate groups, and alternate repeats run their three discharges in reverse order. The logic raises run 16 clocks after conn, so that the node holds its start while the detector follows it, and the tapped line delays run by a tap that the logic calibrates against the clock, so that the crossings of a step spread over a clock. Every leg of the stack connects through a pfet switch whose gate inverter runs on a local rail of about 1.1 V, and each DAC capacitor joins the node through an nfet of W = 4 um, so that no switch edge that reaches the node swings by VDD. The DAC and the stack are drawn in Magic by `layout/mitdrop_dac.tcl` and `layout/mitdrop_stack.tcl`, and each has a configuration of its own (`signoff/mitdrop_dac.toml`, `signoff/mitdrop_stack.toml`). The datasheet (`doc/datasheet.rst`) describes the sequence, the search, the test mode and the pins.

## Results

Every figure below is from the CI run of 2026-12-23 at commit da9fe65 (`.ci/run` on a clean clone, which runs `signoff run` on each configuration in `signoff/`), unless another run is named. The DAC and the stack are drawn, so every bench of `signoff/mitdrop.toml` simulates their extracted netlists (capacitance only) with the other leaves as schematics with estimated wire loads. Model figures come from `make model-sim` at commit da9fe65 (tt) and from model bench runs of the same day at ss_cold and ff_hot, none of them part of CI. Limits are the specification's, and node_supply is the project's own row for the node's share of the line-regulation budget.

| row | figure | view | limit | status |
|---|---|---|---|---|
| step_typical, step_corners | counter ratio against crossing-time ratio 0.0064% (tt), 0.0014% (ff_hot); at ss_cold the step needs about 420,000 clocks and is not simulated | extracted DAC and stack | 1% | met at tt and ff_hot, undecided at ss_cold, pending |
| analog_current | 2.75 uA at tt, 1.8 V (5.44 uA at ff_hot) | extracted DAC and stack | 8 uA | met |
| ratio_supply | its bench is not in the configuration (it would pass its 90-minute limit on the extracted blocks) | | 3% | undecided, pending |
| node_supply | the bench refuses the extracted stack; 0.135 %/V at tt on the schematic (node bench, 2026-12-23), and a ratio change of 0.30% (about 1.4 %/V) from six full discharges on the extracted blocks at tt and 35 C | schematic, extracted | 0.35 %/V | met on the schematic, missed on the extracted blocks, pending |
| dac_dnl | worst of 30 seeds at each corner 0.70 LSB (ff_hot) | extracted DAC | 1 LSB | met |
| cross_monotonic | 7 of 7 rising steps at every corner, supply and temperature | extracted DAC and stack | 7 | met |
| cross_512 | 19.3 us (tt), 10.6 us (ss_cold) and 21.4 us (ff_hot) at 70 C and 1.98 V; 2170, 2252 and 1314 us at 0 C and 1.62 V | extracted DAC and stack | 25 us to 4 ms | not met, pending after three attempts |
| detector_offset | sigma 2.03 mV over 50 seeds at tt | schematic | 3 mV | met |
| bias_startup | 9.06 us at ss_cold (7.80 us tt, 5.41 us ff_hot) | schematic | 15 us | met |
| phase_span | 3.43 (tt), 5.05 (ss_cold), 2.65 (ff_hot) clocks over 384 taps; 111.5, 75.9 and 144.8 taps a clock | schematic | 1 clock | met |
| line_regulation | 3.16, 2.26 and 3.07 %/V at tt and 0, 27 and 35 C (3.16, 2.40 and 2.50 %/V with exact counts, 1.51, 1.25 and 1.48 %/V with the node free of the supply); r passes 512 at 70 C, above the model's table, and the model is off by up to 18.7% at ss with select 7, so ss_cold and ff_hot are not measured | model | 1.5 %/V | not met, pending (attempt 1) |
| model_agreement | 0.013% (tt, 27 C), 0.065% (ss_cold, 0 C), 0.087% (ff_hot, 70 C) at code 512 | model against extracted | 3% | met in the model bench, which is not in CI, pending |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | RTL | 0 | met |
| flow_slack_slow, flow_slack_fast, flow_violations | 0.391 ns, 0.093 ns, 0 violations | routed sky130hd | 0, 0, 0 | met |
| mitdrop_dac dnl | DRC clean, LVS match, SIGNOFF PASS | extracted | 1 LSB | met |
| mitdrop_stack cross_monotonic | 7 of 7 at every corner, supply and temperature, stack alone; DRC clean, LVS match, SIGNOFF PASS | extracted | 7 | met |

The model bench (`benches/model.tcl`) builds the model's tables at the corner and temperature from runs of the extracted DAC and stack with the schematic detector, bias, divider and phase line: the DAC alone in both roles at 1.62, 1.8 and 1.98 V, the phase line at its first and last tap, one discharge from code 512 at each supply and short runs from codes 384 and 256 until the legs' mid nodes have settled. It then runs the model with the real logic in Verilator, a full search at each supply from 1.62 to 1.98 V in 20 mV steps, one search on a supply rising at 0.1 V/s, and searches with exact times in which a bench switch takes out one term (an ideal DAC, a node free of the supply). At tt and 35 C the model's crossing times agree with six full discharges on the extracted blocks within 0.1% (design notes). The detector's noise, estimated from .noise at its trip point on the schematic (`benches/noise.sp`, run of 2026-12-23 with `signoff sim` on a copy of the configuration that adds the deck), is 69.9 uV rms at tt from 1 Hz to its 315 kHz bandwidth (56.9 at ss_cold, 122.4 at ff_hot), against the 10 uV rms of the plan, and its effect on the ratio after the averaging of a step is not estimated.

The cross bench runs at reltol 1e-4, abstol 1e-15 A and vntol 1 nV and ends each run at its crossing. The node bench runs at reltol 1e-5, abstol 1e-15 A, vntol 1 nV and chgtol 1e-18 C, the setting that a tolerance study (doc/design_notes.rst) found within 0.004% of the ratio at reltol 1e-6 and 15 ns steps, and it refuses netlists whose stacks hold more than 4000 device instances, because on the extracted stack one corner takes more than an hour of CPU. The step bench runs at the default tolerances with a one-clock step, for one group of four repeats with the select chosen by a first discharge so that the crossing lies between 200 and 400 us, and it does not simulate a step of more than 200,000 clocks. The charge-sharing gain g at conn was 0.869 at tt and 0.851 at ff_hot.

The figures that are new in the CI run at da9fe65 were not rerun at tighter settings, except the phase line: a copy of the phase bench at reltol 1e-5 at both true extremes gave the same taps a clock within 0.02 and the same tap at two clocks. step_typical (0.0064%, with the new phase line and logic), model_agreement and the model's line regulation have no run at tighter settings. In the work of 2026-12-22, figures that decided a row were rerun at tighter settings with a copy of the configuration at reltol 1e-5 (`build/tight/mitdrop.toml`, not committed). bias_startup moved from 9.06 to 9.01 us at ss_cold, phase_span from 1.169 to 1.165 clocks at ff_hot, and detector_offset not at all at tt (2.027 mV). dac_dnl at ff_hot with 30 seeds, a true 20 ns maximum step and reltol 1e-5 gave a worst of 0.706 LSB against 0.700, and no seed moved by more than 0.012 LSB. node_supply moved from 0.137 to 0.134 %/V at tt and stayed at 0.109 %/V at ff_hot at reltol 1e-6 and 15 ns steps (study netlists), and ss_cold was not rerun. cross_monotonic's step between codes 480 and 512 moved by 0.5% from reltol 1e-4 to 1e-5 on the schematic at ss_cold, 0 C and 1.62 V, and was not rerun tighter on the extracted blocks. step_typical moved from 0.015% to 0.041% and analog_current from 2.723 to 2.727 uA at tt, while the counter ratio itself moved from 0.1957 to 0.1968.

That CI run took 53 minutes of wall time on 8 cores and 250 CPU-minutes in all, with the model bench running beside it at low priority (the run at b9b77e1 took 48 minutes and 232 CPU-minutes), from `/usr/bin/time -v` of `.ci/run`. This is over the 180 CPU-minutes that fit the 120-minute limit on 2 cores, and it is listed in `signoff/pending`. From the run's logs, the cross bench took 75.6 CPU-minutes and the step bench 71 (33 at tt, 25 at ff_hot and 13.5 for the probe at ss_cold, whose step is then not simulated).

The stack unit is three pfet_01v8 (W = 0.5 um, L = 0.15 um) in parallel in each of its two devices. `make unit` sweeps one diode-connected device at half the stack voltage with gmin at 1e-15 S and gives, at tt and a threshold of 0.18 V:

| temperature | Vs at the threshold | current at the threshold |
|---|---|---|
| 0 C | 69.3 mV | 7.67 pA |
| 27 C | 80.3 mV | 67.8 pA |
| 70 C | 100.5 mV | 964 pA |

The code-512 crossing time spans 122x (tt), 241x (ss) and 65x (ff) from 0 C and 1.62 V to 70 C and 1.98 V in `make unit`, against a window of 160x, so the short end of cross_512 cannot be met at ss with a select in steps of 2x.

## Use

The tools come with the machine: xschem, ngspice with its Icarus co-simulation, Icarus Verilog, Verilator with g++, Tcl with tcllib, Magic, the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off tool that the project needs. `signoff run signoff/mitdrop.toml` runs every bench at every corner. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`.

Run the whole circuit at typical, one search step with its counts, ratio and current:

    make step

Run the tests:

    make test

The model bench is not in the configuration, because its transistor runs at the ten corner and temperature points of line_regulation take about 45 CPU-minutes. `make model-sim MODEL_CORNER=tt` runs it at one corner and its temperatures on a copy of the configuration with the bench added (`benches/model/bench.toml`), and `python3 doc/plots.py build/model/tt doc` draws the model's plots from such a run. `bash flow/run.sh` runs the logic's stock OpenROAD flow alone. The supply bench (`benches/supply.sp`) is not in the configuration, because on the extracted blocks it would pass its time limit. `make unit` prints the stack unit's characterisation, `make gain` the charge-sharing gain at conn, `make legs` the ratio change of the node alone between 1.62 and 1.98 V, and `make stack-crossings` the same at the crossings of the specification's ranges. `make layout` draws the DAC and the stack into build/layout, `make layout-png` renders the plots in doc/, and `make layout-plates` prints the DAC's extracted top-plate capacitances. `.ci/run` installs what is missing, builds, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Documents

- `doc/datasheet.rst`: the macro's reference manual, with its pins, sequence, test mode and figures
- `doc/design_review.rst`: the cases found in the plan and what covers each
- `doc/design_notes.rst`: design failures met, with cause and fix
