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

Every figure below is from the CI runs of 2026-12-23 at commits 8de1900, 1af074e and 94dff88, which gave the same figures (`.ci/run` on a clean clone, which runs `signoff run` on each configuration in `signoff/`), unless another run is named. The DAC and the stack are drawn, so every bench of `signoff/mitdrop.toml` simulates their extracted netlists (capacitance only) with the other leaves as schematics with estimated wire loads. Model figures come from the model bench (`benches/model.tcl`, not part of CI) run with `signoff sim` at each corner and temperature on 2026-12-23 with the model as committed at 8de1900 and the detector before its integrating capacitor. Limits are the specification's, and node_supply is the project's own row for the node's share of the line-regulation budget.

| row | figure | view | limit | status |
|---|---|---|---|---|
| step_typical, step_corners | counter ratio against crossing-time ratio 0.062% (tt), 0.69% (ff_hot, where N1 - N2 of one group is 237 counts, so one count is 0.42%); at ss_cold the step needs more than 200,016 clocks and is not simulated | extracted DAC and stack | 1% | met at tt and ff_hot, undecided at ss_cold, pending |
| analog_current | 2.76 uA at tt, 1.8 V (5.49 uA at ff_hot) | extracted DAC and stack | 8 uA | met |
| ratio_supply | its bench is not in the configuration (it would pass its 90-minute limit on the extracted blocks) | | 3% | undecided, pending |
| node_supply | the bench refuses the extracted stack; 0.135 %/V at tt on the schematic (node bench); six full discharges on the extracted blocks at 35 C at reltol 1e-5 and 19.75 ns steps give -0.045% (tt, about 0.22 %/V), -0.057% (ff_hot) and +0.166% (ss with select 7, about 0.47 %/V) | schematic, extracted | 0.35 %/V | met on the schematic, missed on the extracted blocks at ss, pending |
| dac_dnl | worst of 30 seeds at each corner 0.70 LSB (ff_hot) | extracted DAC | 1 LSB | met |
| cross_monotonic | 7 of 7 rising steps at every corner, supply and temperature | extracted DAC and stack | 7 | met |
| cross_512 | 19.3 us (tt, select 4), 10.6 us (ss_cold, select 7) and 21.4 us (ff_hot, select 2) at 70 C and 1.98 V; 2170, 2252 and 1314 us at 0 C and 1.62 V; from conn to the node's fall through vth, with the select set from the node's own crossing at code 512, select 7, 1.8 V and 35 C | extracted DAC and stack | 25 us to 4 ms | not met, pending after three attempts |
| detector_offset | sigma 2.03 mV over 50 seeds at tt | schematic | 3 mV | met |
| bias_startup | 9.08 us at ss_cold (7.66 us tt, 5.38 us ff_hot) | schematic | 15 us | met |
| phase_span | 3.43 (tt), 5.05 (ss_cold), 2.65 (ff_hot) clocks over 384 taps; 111.5, 75.9 and 144.8 taps a clock | schematic | 1 clock | met |
| line_regulation | with target 940: 53.3, 1.91 and 3.86 %/V at tt and 0, 35 and 70 C, 45.6, 47.0 and 6.43 %/V at ss_cold, 2.61, 1.95 and 2.34 %/V at ff_hot; at 0 C (and ss_cold at 35 C) every search stops where the lowest start r/2 trips at the legs' start, and lower targets put r above code 512 at 70 C | model | 1.5 %/V | not met, pending (attempt 2) |
| model_agreement | 0.003, 0.016 and 0.167% (tt, 0, 35 and 70 C), 0.002, 0.032 and 0.307% (ss_cold), 0.005, 0.014 and 0.069% (ff_hot) at code 512 | model against extracted | 3% | met in the model bench, which is not in CI, pending |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | RTL | 0 | met |
| flow_slack_slow, flow_slack_fast, flow_violations | 0.391 ns, 0.093 ns, 0 violations | routed sky130hd | 0, 0, 0 | met |
| mitdrop_dac dnl | DRC clean, LVS match, SIGNOFF PASS | extracted | 1 LSB | met |
| mitdrop_stack cross_monotonic | 7 of 7 at every corner, supply and temperature, stack alone; DRC clean, LVS match, SIGNOFF PASS | extracted | 7 | met |

The model bench builds the model's tables at the corner and temperature from runs of the extracted DAC and stack with the schematic detector, bias, divider and phase line: the DAC alone in both roles at 1.62, 1.8 and 1.98 V, the phase line at its first and last tap, and full discharges from codes 512, 384, 256, 192 and 160 at each supply, each circuit in one ngspice process. It then runs the model with the real logic in Verilator, a full search at each supply from 1.62 to 1.98 V in 20 mV steps, one search on a supply rising at 0.1 V/s, and searches with exact times in which a bench switch takes out one term (an ideal DAC, a node free of the supply). At 35 C its crossings agree with six full discharges on the extracted blocks within 0.13% (tt), 0.15% (ff_hot) and 0.31% (ss). The node's tables are taken at reltol 1e-4 by default. `MODEL_RELTOL=1e-5 MODEL_STEP_FRACTION=6000` gave 2.06 %/V at tt and 35 C against 1.91 %/V at the defaults (with the detector's capacitor, 2026-12-23), so the line-regulation figures are not measured to better than about 0.2 %/V. The crossing noise of the detector and of the node is not in the model (design notes, "The detector's noise jittered the crossings").

The cross bench runs at reltol 1e-4, abstol 1e-15 A and vntol 1 nV, runs its eight codes in one ngspice process and ends each discharge at its crossing. The node bench runs at reltol 1e-5, abstol 1e-15 A, vntol 1 nV and chgtol 1e-18 C, and it refuses netlists whose stacks hold more than 4000 device instances, because on the extracted stack one corner takes more than an hour of CPU. The step bench runs at the default tolerances with a one-clock step, for one group of four repeats with the select chosen by a first discharge so that the crossing lies between 200 and 400 us, and it does not simulate a step of more than 200,000 clocks. The charge-sharing gain g at conn was 0.871 at tt and 0.852 at ff_hot.

In the work of 2026-12-22, figures that decided rows were rerun at tighter settings with a copy of the configuration at reltol 1e-5 (not committed). bias_startup moved from 9.06 to 9.01 us at ss_cold, phase_span from 1.169 to 1.165 clocks at ff_hot, and detector_offset not at all at tt (2.027 mV). dac_dnl at ff_hot with 30 seeds, a true 20 ns maximum step and reltol 1e-5 gave a worst of 0.706 LSB against 0.700, and no seed moved by more than 0.012 LSB. node_supply moved from 0.137 to 0.134 %/V at tt and stayed at 0.109 %/V at ff_hot at reltol 1e-6 and 15 ns steps (study netlists). cross_monotonic's step between codes 480 and 512 moved by 0.5% from reltol 1e-4 to 1e-5 on the schematic at ss_cold, 0 C and 1.62 V. The phase line at reltol 1e-5 at both true extremes gave the same taps a clock within 0.02 (2026-12-23). With the quieter detector, a copy of the configuration at reltol 1e-5 gave detector_offset 2.027 mV at tt (2.027 in CI) and 2.000 mV at ss_cold, and bias_startup 7.51 and 8.94 us at tt and ss_cold (7.66 and 9.08 in CI), each well within a tenth of its margin (signoff sim of 2026-12-23). A step bench run at ff_hot at reltol 1e-5 (copy of the configuration, signoff sim of 2026-12-23) passed the bench's 90-minute limit after 11 of its 12 discharges and gave no figure; in those, the n1 and three of the four n3 came out one count lower than in CI (651 against 652, 403 against 404), and one count of the step's N1 - N2 is 0.42%, more than a tenth of the 0.31% margin, so step_corners at ff_hot (0.69%) is not measured to that precision. step_typical at tt (0.062%), model_agreement and the model's line regulation at ss_cold and ff_hot have no run at tighter settings.

The CI run at 94dff88 took 56.6 minutes of wall time on 8 cores and 264 CPU-minutes in all (nothing else running), on a machine where the same bench code took 1.3 to 1.7 times the CPU time of the run at 1af074e (cross bench 91.4, stack-alone cross bench 24.1, step bench 37.2 at tt, 29.5 at ff_hot and 9.3 for the probe at ss_cold, ngspice's analysis time). The CI run at 1af074e took 42.5 minutes of wall time on 8 cores and 196 CPU-minutes in all (user and system time of `.ci/run` and its children from `/usr/bin/time -v`, nothing else running), and the run at 8de1900 took 40 minutes and 182 CPU-minutes with one model bench run beside it at low priority. Each is over or at the 180 CPU-minutes that fit the 120-minute limit on 2 cores, and the row is listed in `signoff/pending`. The CI run of da9fe65 took 250 CPU-minutes; the cross bench's shared ngspice process and the step bench's shorter probe at ss_cold brought it down. In the run at 1af074e the cross bench took 60.5 CPU-minutes, the stack-alone cross bench 14.5 and the step bench 58 (28.4 at tt, 23.4 at ff_hot and 6.5 for the probe at ss_cold).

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

The model bench is not in the configuration, because its transistor runs at the ten corner and temperature points of line_regulation take 8 to 11 CPU-minutes each. `make model-sim MODEL_CORNER=tt` runs it at one corner and its temperatures on a copy of the configuration with the bench added (`benches/model/bench.toml`), and `python3 doc/plots.py build/model/tt doc` draws the model's plots from such a run. `bash flow/run.sh` runs the logic's stock OpenROAD flow alone. The supply bench (`benches/supply.sp`) is not in the configuration, because on the extracted blocks it would pass its time limit. `make unit` prints the stack unit's characterisation, `make gain` the charge-sharing gain at conn, `make legs` the ratio change of the node alone between 1.62 and 1.98 V, and `make stack-crossings` the same at the crossings of the specification's ranges. `make layout` draws the DAC and the stack into build/layout, `make layout-png` renders the plots in doc/, and `make layout-plates` prints the DAC's extracted top-plate capacitances. `.ci/run` installs what is missing, builds, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Documents

- `doc/datasheet.rst`: the macro's reference manual, with its pins, sequence, test mode and figures
- `doc/design_review.rst`: the cases found in the plan and what covers each
- `doc/design_notes.rst`: design failures met, with cause and fix
