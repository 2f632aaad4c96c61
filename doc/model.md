# Verilog-A model of r2r_dac8

`veriloga/r2r_dac8.va` is a behavioural model of r2r_dac8 for the mixed-signal simulation of a top level. It has the block's 13 ports and is built as the block is: seven rungs of one unit R and eight legs of 2R, each leg switched to VREFH or VREFL through its bit's switch resistance, and the 2R termination from the first ladder node to VREFL through the termination's always-on gate. A data bit counts as high above half of VDD, and each bit's switch moves with `transition` after the driver's delay. The extracted capacitance of the ladder is lumped at its nodes. The file is written by hand.

| Port | Direction | Model |
|---|---|---|
| D0 to D7 | input | threshold at V(VDD, VSS) / 2, no input current |
| VREFH, VREFL | input | the references, loaded by the legs and switches |
| OUT | output | node a7 of the ladder, with the node capacitance |
| VDD | inout | sets the input threshold only |
| VSS | inout | reference of the threshold and of every node capacitance |

## What it leaves out

The model carries no mismatch, so every sample of it has the block's nominal DNL and INL. It has no glitch, because every switch moves at once with the same delay and edge, and it has no break-before-make gap. It draws no supply current, has no input capacitance on D0 to D7, and has no voltage coefficient of the resistors. Its unit resistance carries the temperature coefficients of the whole unit, where the kit gives them to the body alone, so the model matches the kit exactly at the temperature for which r_unit was set and drifts from it by a few hundredths of a percent (0.02 % at 125 C). Use the transistor-level block or the sign-off's figures for anything that these leave out.

## How to use it

`make views` compiles the model with OpenVAF into `build/osdi/r2r_dac8.osdi`. In an ngspice deck, load it before the circuit is read and wrap it in a subcircuit of the block's name, so that a testbench that instances r2r_dac8 runs unchanged.

```
.control
pre_osdi build/osdi/r2r_dac8.osdi
.endc
.subckt r2r_dac8 D0 D1 D2 D3 D4 D5 D6 D7 VREFH VREFL OUT VDD VSS
nmodel D0 D1 D2 D3 D4 D5 D6 D7 VREFH VREFL OUT VDD VSS r2r_dac8_model
.ends
.model r2r_dac8_model r2r_dac8
```

Give the path of the `.osdi` file from the folder where ngspice runs. Parameters go on the `.model` line, for example `.model r2r_dac8_model r2r_dac8 r_unit=48038.4` for the ss_rlow corner. In an xschem testbench, place the r2r_dac8 symbol as the testbenches in `xschem/` do, and put the lines above into a code block (`code_shown.sym`, with `only_toplevel=false`). Netlisted as `make schematics` netlists the benches, a copy of `xschem/tb_linearity.sch` with such a block gave a deck that ngspice ran with the model. That copy was tried once outside the repository and is not kept.

## Parameters

| Parameter | Meaning |
|---|---|
| r_unit | resistance of one unit at tnom |
| tnom, tc1, tc2 | the kit's nominal temperature of res_high_po and its first and second temperature coefficients |
| ron_hN, ron_lN | switch resistance of bit N to VREFH and to VREFL |
| ron_t | resistance of the termination's gate to VREFL |
| c_node | capacitance of each ladder node, OUT included, to VSS |
| c_leg | capacitance of each leg's switch end to VSS |
| t_delay, t_edge | delay and edge of each switch after its data bit crosses the threshold |

The defaults are the tt values at 27 C and 3.3 V. The table gives the parameters at the three points of the comparison, from `python -m lusgen.views.model_params` on the extraction of commit 546c047. r_unit is the kit's unit resistance at the point, carried back to tnom with tc1 and tc2. Each switch resistance is the on-resistance of the bit's fingers in parallel, from one ngspice operating point of each finger device at 1 mV across it, as `lusgen.checks.recompute` measures them. c_node and c_leg are means over the nodes of the extraction's wiring capacitance and the kit's poly-to-substrate capacitance of the units, with each unit's capacitance split between its two ends and a leg's midpoint split between the leg's two ends. The junction capacitance of the switches is not in c_leg. t_delay is the D to LEG delay of sw_bit7 at tt from `doc/switches.md`, and t_edge is set to 1 ns.

| Parameter | tt 27 C 3.3 V | ss_rlow -40 C 3.6 V | ff_rhigh 125 C 3 V |
|---|--:|--:|--:|
| r_unit | 56790 ohm | 48038.4 ohm | 65144.3 ohm |
| ron_h0 | 4694.37 ohm | 3901.82 ohm | 5689.94 ohm |
| ron_l0 | 4379.35 ohm | 3600.46 ohm | 5734.7 ohm |
| ron_h1 | 2331.4 ohm | 1909.15 ohm | 2870.77 ohm |
| ron_l1 | 2196.98 ohm | 1750.19 ohm | 2963.44 ohm |
| ron_h2 | 1124.71 ohm | 895.165 ohm | 1443.54 ohm |
| ron_l2 | 1085.91 ohm | 860.368 ohm | 1486.92 ohm |
| ron_h3 | 550.822 ohm | 437.218 ohm | 709.429 ohm |
| ron_l3 | 535.319 ohm | 422.934 ohm | 736.489 ohm |
| ron_h4 | 275.411 ohm | 218.609 ohm | 354.715 ohm |
| ron_l4 | 263.723 ohm | 208.666 ohm | 362.515 ohm |
| ron_h5 | 137.706 ohm | 109.305 ohm | 177.357 ohm |
| ron_l5 | 131.862 ohm | 104.333 ohm | 181.258 ohm |
| ron_h6 | 68.8528 ohm | 54.6523 ohm | 88.6787 ohm |
| ron_l6 | 65.9308 ohm | 52.1665 ohm | 90.6288 ohm |
| ron_h7 | 34.4264 ohm | 27.3262 ohm | 44.3394 ohm |
| ron_l7 | 32.9487 ohm | 26.0905 ohm | 45.2231 ohm |
| ron_t | 4379.35 ohm | 3600.46 ohm | 5734.7 ohm |
| c_node | 96.9305 fF | 83.3743 fF | 110.268 fF |
| c_leg | 97.1198 fF | 90.3417 fF | 103.788 fF |

## Against the extracted block

`make check-model` (`lusgen.checks.model_compare`) runs the linearity and settling benches of `xschem/` twice at each of three points, once with the compiled model and its parameters for the point, and once with the extracted r2r_dac8 and the kit's models of the corner. Every output voltage must agree within 0.05 LSB, the VREFH current at every code within 2 % and the settling time within 10 %. No current flows from VREFH at code 0, so the difference there is taken against the current at code 1. `.ci/run` runs it after the sign-off. The table below is its output on commit 546c047, with the largest difference of each figure at each point.

| Point | Figure | Where | Extracted block | Model | Difference | Limit | Verdict |
|---|---|---|--:|--:|--:|--:|---|
| tt 27 C 3.3 V | output voltage | code 255 | 3.287100 V | 3.287091 V | -0.00069 LSB | 0.05 LSB | agrees |
| tt 27 C 3.3 V | VREFH current | code 255 | -18.7527 uA | -18.7700 uA | -0.093 % | 2 % | agrees |
| tt 27 C 3.3 V | settling time | 0 to 255 and back | 0.7421 us | 0.7580 us | +2.134 % | 10 % | agrees |
| ss_rlow -40 C 3.6 V | output voltage | code 255 | 3.585930 V | 3.585919 V | -0.00079 LSB | 0.05 LSB | agrees |
| ss_rlow -40 C 3.6 V | VREFH current | code 255 | -24.8892 uA | -24.9154 uA | -0.105 % | 2 % | agrees |
| ss_rlow -40 C 3.6 V | settling time | 0 to 255 and back | 0.6058 us | 0.6175 us | +1.925 % | 10 % | agrees |
| ff_rhigh 125 C 3 V | output voltage | code 63 | 0.738297 V | 0.738288 V | -0.00071 LSB | 0.05 LSB | agrees |
| ff_rhigh 125 C 3 V | VREFH current | code 128 | -10.9017 uA | -10.8593 uA | +0.389 % | 2 % | agrees |
| ff_rhigh 125 C 3 V | settling time | 0 to 255 and back | 0.9082 us | 0.9291 us | +2.300 % | 10 % | agrees |

The largest output difference is 0.0008 LSB, the largest VREFH current difference 0.39 % and the largest settling difference 2.3 %, each well inside its limit. The model settles about 2 % slower than the block at each point. Lumping each leg's capacitance at its two ends is one likely cause, but it was not tried apart from the others.

The settling time of the model was also compared with a hand calculation in `tests/test_model_compare.py`. With the node capacitance and the delay set to zero, the full-scale step settles to 0.5 LSB in ln(2 x 255) = 6.23 time constants of R and the 2 pF load. At tt and 27 C that is 0.7070 us, and the model gave 0.7073 us.

Two planted models, `tests/faults/model_bits_swapped.patch` (bits 6 and 7 drive each other's leg) and `tests/faults/model_pole_halved.patch` (2 pF more at OUT), must fail the comparison. The tests apply each to a copy of the model, and the sign-off plants each as a fault. In the tests at tt the first differs in its output voltage and the second settles about 80 % slower than the block.
