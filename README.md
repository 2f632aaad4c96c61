# lusgen

lusgen is a Python library of parameterised layout primitives for thick-oxide analog design on the SkyWater SKY130 PDK (sky130A). Each primitive writes its own SPICE subcircuit and a Magic Tcl script that draws its layout with Magic's sky130 device generators, one cell per file. The first block built with it is r2r_dac8, an 8-bit voltage-mode R-2R ladder DAC running from 3.3 V. Its specification is `signoff/r2r_dac8.limits.toml`, a locked copy that is never edited here.

## Getting started

On a fresh machine, run these two commands from the repository root. The first sets up the Python environment, builds every netlist and layout from source, runs the tests and signs off the block. The second runs the tests again on the built tree.

```sh
bash .ci/run
.venv/bin/python -m pytest -q -rx
```

The sign-off command is `signoff` (`signoff help` describes it). Only a last line of `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, which `.ci/run` prints at the end. `.ci/run` signs off r2r_dac8 with `signoff run signoff/r2r_dac8.toml`, and then the bipolar option with `signoff run signoff/r2r_dac8_bipolar.toml`, which ends in `SIGNOFF OPEN` while its block is not built. It fails when either run fails.

## Tools

| Tool | Use |
|---|---|
| signoff | DRC, LVS, extraction, the specification rows and the faults |
| Magic | layout in batch mode (`magic -dnull -noconsole`), with the kit's device generators |
| Netgen | LVS, through `signoff` |
| ngspice | the sizing's switch characterisation, the VREF/3 check, the driver transients and the second simulations |
| KLayout | the kit's DRC deck, through `signoff` |
| OpenROAD | reads the LEF abstract with the kit's technology LEF in the tests |
| OpenVAF | compiles the Verilog-A model `veriloga/r2r_dac8.va` for ngspice |
| xschem | schematics and testbenches |
| CACE | the datasheet, installed by `make datasheet` from `cace/requirements.txt` |
| Python 3.11 | the package, with numpy and pytest from `requirements.txt` in `.venv` |

The sky130A kit must be under `PDK_ROOT` (default `/opt/pdk`). A kit other than sky130A is refused.

## Make targets

| Target | What it makes |
|---|---|
| `setup` | the virtual environment `.venv` with the packages of `requirements.txt` |
| `sizing` | `build/sizing.json` and the sizing report `build/sizing.md`, the ladder's and the op-amp opamp5v's. Each ngspice run of the sizing is kept in `build/sizing_runs` under a key of its deck, so a later sizing whose decks are unchanged runs no ngspice, and `build/sizing.json` keeps its time where its text is unchanged |
| `netlists` | `build/spice/CELL.spice` and `build/mag/CELL.tcl` for every drawn cell, each written only where its text changed, (the block's and the op-amp's own netlists in `build/generated`, since LVS takes theirs from xschem), and the op-amp's bench decks `build/generated/benches/opamp_*.spice`, which its xschem testbenches repeat |
| `schematics` | the xschem symbols and schematics in `xschem/`, typed out by `lusgen.views.xschem` (the op-amp's from the sizing) and checked against the committed ones, then xschem's netlists `build/spice/r2r_dac8.spice`, `build/spice/opamp5v.spice` and `build/benches/tb_NAME.spice` (the op-amp's `tb_opamp_*`) |
| `layout`, `gds` | `build/mag/CELL.mag` and `build/gds/CELL.gds` through Magic, one rule for each cell from `build/mag/order.mk`: a cell is drawn again only where its Magic script or the layout of one of its subcells changed, so a fault's copy redraws only the cells that its patch touches |
| `variants` | the size variants of the block listed in `lusgen/variants.toml`, each with its netlist `build/spice/NAME.spice`, its layout and its own sizing `build/variants/NAME.sizing.json` |
| `check-variants` | the layout check and the VREF/3 check on every size variant |
| `supply-current` | the peak, RMS and average supply current of the extracted block over both full-scale steps at ff, -40 C and 3.6 V, from `benches/supply_current.sp` |
| `extract` | `build/extracted/CELL.spice` through `signoff extract` |
| `views` | the hand-over LEF abstract `build/lef/r2r_dac8.lef`, from the layout with Magic's `lef write -hide` (the committed copy `lef/r2r_dac8.lef` must equal it), and the Verilog-A model compiled by OpenVAF into `build/osdi/r2r_dac8.osdi` |
| `check-layout` | the layout check on r2r_ladder8 and on the assembled r2r_dac8: a closed p-tap ring on VSS around every resistor body, and exactly the configured number of unit-size dummies at each end of every row |
| `check-vref-third` | the VREF/3 ladder check on the generated netlist |
| `check-vref-third-extracted` | the same check on the extracted ladder |
| `opamp-bode` | the Bode plot of the op-amp's loop at ss_rlow, `doc/opamp5v/bode_ss_rlow.png`, from the last sign-off of the bipolar option, with matplotlib from the datasheet's environment. CI does not run it |
| `check-summing-node` | the capacitance of the bipolar option's summing node, measured on the extracted switch cells and the extracted r2r_dac8, against the value in the op-amp's benches |
| `check-switch-timing` | the break-before-make gap, shoot-through current, D-to-LEG delay and mid-scale skew of the extracted switch cells at tt, ss and ff |
| `check-recompute` | every DNL and INL figure of the last sign-off (each grid point of the dnl and inl rows, the resistance view and every mismatch sample), recomputed by a numpy nodal solve of the extracted ladder and compared with the bench |
| `check-model` | the linearity and settling benches with the compiled Verilog-A model and with the extracted r2r_dac8, at tt 27 C 3.3 V, ss_rlow -40 C 3.6 V and ff_rhigh 125 C 3.0 V (`doc/model.md`) |
| `check-benches` | the linearity bench at tt against the nodal solve of the same ladder, and the settling bench against the sizing's estimate |
| `wires` | `build/wires.md`, the largest wire resistance of each leg and rail of r2r_dac8, from the extraction of its resistance view r2r_dac8_rc |
| `time-bank-op` | one operating point of the whole switch bank on one core, on the schematic and on the extracted netlists, with their transistor counts and times |
| `signoff` | `signoff run signoff/r2r_dac8.toml` |
| `mc400` | 400 fixed-seed mismatch samples of the linearity bench on the extracted r2r_dac8 at tt, 27 C and 3.3 V (seeds 1001 to 1400), and `doc/mc400.md` from them (`JOBS=N` cores). CI does not run it |
| `datasheet` | the CACE datasheet `doc/datasheet.md` and its plots, from CACE 2.13 in its own environment `.venv-cace` (`JOBS=N` cores, `STANDIN=1` runs plain ngspice in place of CACE), on the extraction of `make extract`, with the pin table of `lef/r2r_dac8.lef`, the area and a picture of the layout, and a comparison with the last sign-off. Run `make extract` and the sign-off first. CI does not run it |
| `test` | the pytest suite |

Nothing under `build/` is committed.

## The cells

| Cell | Contents | Ports |
|---|---|---|
| r2r_ladder8 | 7 R rungs, eight 2R legs of two units each, the 2R termination, two dummies per end, a p-tap guard ring on VSS | P0 to P7 (leg ends), PT (termination end), OUT (node A7), VSS |
| sw_bit0 to sw_bit7 | the switch pair of bit i (each device exactly 2^i unit widths, drawn as a few fingers no wider than the finger cap, to VREFH and to VREFL) with its break-before-make driver | D, VREFH, VREFL, LEG, VDD, VSS |
| sw_term | the always-on unit gate of the termination leg, to VREFL | NL, PL (tied to VDD and VSS by the level above), VREFL, LEG, VDD, VSS |
| r2r_dac8 | the block, drawn in xschem (`xschem/r2r_dac8.sch`) and laid out by `lusgen.blocks.r2r_dac`: the switch column at the left, the mirrored ladder at the right, 44,088 um2 (`doc/layout.md`) | D0 to D7, VREFH, VREFL, OUT, VDD, VSS |
| r2r_dac8_rc | r2r_dac8 placed alone, whose extraction keeps the wire resistance | as r2r_dac8 |
| opamp5v | the two-stage op-amp of the bipolar option, drawn in xschem (`xschem/opamp5v.sch`) and laid out by `lusgen.blocks.opamp5v`, 7,846 um2 by its bounds (`doc/opamp5v.md`) | INP, INN, OUT, IBIAS, VDD, VSS |
| opamp5v_pair, opamp5v_mirror | the op-amp's input pair and load mirror from the matched_pair primitive, signed off as cells of their own | A_D, A_G, B_D, B_G, S, and VSS or VDD |
| r2r_dac8_w0p35, r2r_dac8_w0p69, r2r_dac8_w2p85, r2r_dac8_w5p73, r2r_dac8_xhigh, r2r_dac6, r2r_dac10 | size variants of the block from the same generator (`doc/generator.md`), held to DRC, LVS and extraction with no specification row | D0 to Dn-1, VREFH, VREFL, OUT, VDD, VSS |

The sizes come from the package `lusgen/sizing/`, which writes `build/sizing.json` for the generators and the report `doc/sizing.md`. Regenerate the report with `python -m lusgen.sizing --json build/sizing.json --report doc/sizing.md --compare`, which also runs the three second simulations. Note that every ngspice deck that holds the switches as drawn in the schematic (total width with nf fingers) must set `.option wnflag=1`, because ngspice otherwise picks the thick-oxide model bin by the total width. Every run folder that `lusgen.spice` makes also gets the kit's `set ngbehavior=hsa`, which expands the kit's subcircuits several times faster.

## Project checks

| Check | Limit | Runs in |
|---|---|---|
| VREF/3 ladder property, every bit, ngspice and numpy | 0.01 % on the generated netlist, 0.05 % on the extracted ladder | pytest, `.ci/run` on every size variant's netlist (the res_xhigh_po variant is a listed miss, `doc/generator.md`), and `.ci/run` again on the extraction after the sign-off |
| layout check | closed ring on VSS around every resistor body, exact dummy count, every guard ring joined by metal to the pin of its supply, and every leg port of the ladder apart through metal from the other legs and pins | `.ci/run` on the unpatched layout and on every size variant, and the faults guard_ring_removed, end_dummy_missing and ring_unjoined |
| nodal recompute of the DNL and INL figures, from the extracted resistors (kit model, or each sample's own draw) and the switch fingers' on-resistance | every output voltage within 0.05 LSB, every figure within 0.03 LSB, worst codes equal where the worst leads the next by more than 0.01 LSB | `.ci/run` after the sign-off, on every run of the dnl and inl rows, the resistance view and the 280 mismatch samples, and pytest |
| break-before-make timing on the extracted sw_bit0 to sw_bit7 | every gap between the off-going and the on-coming gate positive, every bit at tt, ss and ff. The mid-scale skew at tt must stay within its 100 ps target, and at ss and ff it is printed | `.ci/run` after the extraction, and pytest |
| linearity bench against the nodal solve, and settling bench against the sizing's estimate, at tt, 27 C, 3.0 V | every code within 0.05 LSB, DNL and INL within 0.03 LSB, settling within 20 % | pytest (`tests/test_bench_compare.py`) |
| wire resistance of each leg and rail of the extracted block | none, a table against 2R | `.ci/run` after the sign-off (`make wires`), and pytest on hand-calculated cases and one ngspice comparison |
| Verilog-A model against the extracted block, the model's parameters set for each point | every output voltage within 0.05 LSB, the VREFH current at every code within 2 %, the settling time within 10 % | `.ci/run` after the sign-off, the faults model_bits_swapped and model_pole_halved, and pytest |
| LEF abstract read by OpenROAD with the kit's technology LEF | the macro r2r_dac8 of class BLOCK, the layout's size within 0.0005 um, the 13 pins with their directions and uses | pytest (`tests/test_lef_read.py`), on the committed LEF and on broken copies |
| LEF abstract placed in a die and routed in OpenROAD, VDD and VSS on a pdngen grid of met4 and met5 stripes | every pin of the macro connected (the supplies by `check_power_grid`, the others by the detailed router) and 0 violations after detailed routing | pytest (`tests/test_lef_place.py`), on the committed LEF and on broken copies |
| sizing | the specification's limits, and a 99th percentile of the largest \|DNL\| at or below 0.5 LSB under mismatch | `make sizing`, which fails when a figure misses |
| op-amp sizing, the numpy model of opamp5v against its AC bench at tt, 27 C, 3.3 V | gain within 3 dB, crossover and unity-gain frequency within a ratio of 1.3, phase margin within 10 degrees, and the offset budget, the tail's headroom and the rows opamp_gain and opamp_phase_margin at every corner | `make sizing`, and pytest |
| summing node of the bipolar option | the benches' 1.2 pF within 15 % of the estimate from the extracted switch cells | `make check-summing-node` |

The sign-off checks r2r_dac8, r2r_dac8_rc, r2r_ladder8, sw_term, sw_bit0 to sw_bit7, the seven size variants and the matched pair pair_nfet5 in DRC, LVS and extraction. It runs the four benches of r2r_dac8 (linearity, settling, glitch and multiplier) on the block's extraction at every point of the grid, the linearity bench over 280 mismatch samples, and the offset bench of pair_nfet5 over 30. That extraction holds the capacitance of the wiring but not its resistance, because a linearity run with the wire resistance takes more than 10 times as long (`doc/layout.md`). The resistance view r2r_dac8_rc runs the linearity and settling benches at tt, 27 C and 3.0 V as stretch rows. The sign-off also holds the LEF abstract `lef/r2r_dac8.lef` to the layout of r2r_dac8 (its lef check) and to the one that `make views` has just written (its rebuilt check).

The sign-off plants eight faults in copies of the tree. open_ladder_segment must fail LVS, poly_spacing_cut must fail DRC, guard_ring_removed, end_dummy_missing and ring_unjoined (the ladder ring's two joins to VSS left out of the block) must fail the layout check, and msb_2r_missized, whose MSB 2R leg is 0.6 % long in the schematic and in the layout, must fail the dnl row on the extracted block. model_bits_swapped (bits 6 and 7 of the Verilog-A model swap their weights) and model_pole_halved (2 pF more at the model's OUT) must fail the model comparison.

The design review of the plan and how each case is covered are in `doc/design_review.rst`. The layout of the block is described in `doc/layout.md`, what the generator takes and which variants are signed off in `doc/generator.md`, the measured CI time is in `doc/ci.md`, the switch cells are described in `doc/switches.md`, the benches' figures at the crossings of the specification's ranges are in `doc/crossings.md`, the 400-sample mismatch study is in `doc/mc400.md`, the placement of the LEF in OpenROAD and the supply straps that it needs are in `doc/lef_place.md`, and the Verilog-A model, how to load it and how far it agrees with the extracted block are in `doc/model.md`. The op-amp opamp5v of the bipolar option, its sizing, its benches and its figures on the schematic are in `doc/opamp5v.md`. Its rows are signed off by `signoff run signoff/r2r_dac8_bipolar.toml`, whose block rows stand in `signoff/pending` until the block is built.
