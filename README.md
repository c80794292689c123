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

RESULTS_TABLE

## Use

The tools come with the machine: xschem, ngspice with its Icarus co-simulation, Icarus Verilog, Verilator, Tcl with tcllib, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off tool that the project needs. `signoff run signoff/mitdrop.toml` runs every bench at every corner. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is listed in `signoff/pending`.

Run the whole circuit at typical, one search step with its counts, ratio and current:

    make step

Run the tests:

    make test

`make unit` prints the stack unit's characterisation, and `make gain` the charge-sharing gain at conn. `.ci/run` installs what is missing, builds, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Documents

- `doc/datasheet.rst`: ports, operation and figures
- `doc/design_review.rst`: the cases found in the plan and what covers each
- `doc/design_notes.rst`: design failures met, with cause and fix
