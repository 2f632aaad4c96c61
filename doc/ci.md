# CI time

`.ci/run` must end within 60 minutes on a 2-core machine. The table below was measured on a clean clone of commit f3d31bf, run as `HOME=$(mktemp -d) taskset -c 0,1 env CI=true bash .ci/run` beside the project's shared folder, on 2026-12-25. The whole job took 1,817 s of wall time and ended in SIGNOFF PASS. The other six cores of the machine ran `make datasheet` in the working tree during the first 11 minutes of it. At that commit the sign-off holds the laid-out block r2r_dac8 with its LEF abstract, its resistance view r2r_dac8_rc, the ladder r2r_ladder8, the switch cells sw_term and sw_bit0 to sw_bit7, the matched pair pair_nfet5, the four benches of r2r_dac8 on its extraction, the linearity and settling benches of the resistance view at one point, and eight faults.

| Step | Measured on 2 cores | Budget on 2 cores |
|---|---|---|
| Python environment and build from source (sizing with its ngspice runs, netlists, xschem views and netlists, layout of every cell, GDS, one extraction of 13 cells, the LEF and the compiled Verilog-A model) and the layout check | 94 s | 5 min |
| pytest (578 tests passed, 1 expected miss) | 174 s | 4 min |
| sign-off: DRC, LVS and extraction of the 13 cells, the LEF and rebuilt checks | 124 s (drc 29 s, lvs 46 s, pex 49 s, lef and rebuilt under 1 s) | 6 min |
| sign-off: benches, 4 benches at 42 points, 280 mismatch runs of the linearity bench, 30 of the pair's offset bench and one run of each of the two benches of the resistance view | 1,100 s | 20 min |
| sign-off: eight faults | 413 s | 20 min |
| nodal recompute of the 323 linearity runs of the sign-off | 2 s | |
| Verilog-A model against the extracted block, 12 runs | 12 s | |
| VREF/3 check on the extracted ladder, after the sign-off | 3 s | |
| wire resistance of the legs and rails | under 1 s | |
| driver timing on the extracted switch cells, every bit at tt, ss and ff | 9 s | |
| operating point of the switch bank, schematic against extracted | 8 s | |
| total | 1,817 s | 60 min |

The sign-off times are the ones that `signoff run` printed for each check, and the other steps are the differences between the step stamps that `.ci/run` prints. The checks after the sign-off share the extraction that the build made (`build/extract.stamp`), so none of them extracts again. The recompute's own clock gave 2.0 s, its ngspice runs of the switch fingers included.

## One run of each bench on the extracted block

| Bench | Netlist | One run on one core |
|---|---|--:|
| linearity | r2r_dac8, capacitance only | 4.4 s |
| settling | r2r_dac8, capacitance only | 6.7 s |
| glitch | r2r_dac8, capacitance only | 8.1 s |
| multiplier | r2r_dac8, capacitance only | 1.9 s |
| linearity | r2r_dac8_rc, with wire resistance | 57.5 s |
| settling | r2r_dac8_rc, with wire resistance | 93.2 s |

Each time is one run at tt, 27 C and 3.0 V, repeated outside CI with plain ngspice on the deck, netlist and start-up file of the sign-off in the CI run of commit 366a52d, whose layout is the same as that of f3d31bf apart from the direction and use of the block's pin labels. Model loading is included. The two runs of the resistance view are why the binding rows run on the extraction with capacitance only (`doc/layout.md`). Each later change that adds cells or benches must measure this page again in the same way and replace it.

## Simulation cost of the extracted switches

Magic extracts every finger of a multi-finger device as its own transistor, so each switch and driver device is drawn as a few wide fingers. The extracted switch bank (sw_bit0 to sw_bit7 and sw_term) holds 246 transistors, drivers included, as many as the fingers of the schematic netlists.

`make time-bank-op` (the module `lusgen.checks.bank_op`) runs one ngspice operating point of the whole bank at code 128 and tt, each leg loaded by 2R to vdd/2, once on the schematic netlists and once on the extracted ones, one after the other on core 0. In the CI run above it took 0.81 times as long on the extracted netlists (3.5 s against 4.3 s), with every leg voltage equal within 1 uV. Earlier CI runs gave ratios from 1.02 to 1.33, so the ratio moves by a third or more from run to run. Most of each run is the load of the kit's model library.

## The kit's ngspice setting

Every run folder that `lusgen.spice` makes gets the kit's `set ngbehavior=hsa`, and the sign-off configuration sets it in `[spice] init`. Note that in this mode ngspice solves each point of a DC sweep from the start. On the schematic of the block, a linearity sweep whose inputs do not change took 27 Newton iterations a point with the setting and 2 without it, in a trial outside CI. A sweep that steps the code took about 30 a point with the setting and 24 without it, because each step flips a driver, so the setting costs the linearity bench about a quarter more iterations.
