# CI time

`.ci/run` must end within 60 minutes on a 2-core machine. The table below was measured on a clean clone of commit 8cff294, run as `HOME=$(mktemp -d) taskset -c 0,1 env CI=true bash .ci/run` beside the project's shared folder, on 2026-12-25. The whole job took 1,875 s of wall time. At that commit the sign-off holds the ladder r2r_ladder8, the switch cells sw_term and sw_bit0 to sw_bit7, the matched pair pair_nfet5, the four benches of r2r_dac8, which run on its xschem schematic because the block is not laid out yet, and five faults.

| Step | Measured on 2 cores | Budget on 2 cores |
|---|---|---|
| Python environment and build from source (sizing with its ngspice runs, netlists, xschem views and netlists, layout of 11 cells, GDS, extraction, layout check) | 99 s | 5 min |
| pytest (389 tests passed, 1 expected miss) | 189 s, over its budget | 3 min |
| sign-off: DRC, LVS and extraction of the 11 cells | 70 s (drc 22 s, lvs 24 s, pex 24 s) | 6 min |
| sign-off: benches, 4 benches at 42 points, 280 mismatch runs of the linearity bench and 30 of the pair's offset bench (478 runs) | 1,035 s, 4.3 s of one core a run | 20 min |
| sign-off: five faults, with the bench rows of a clean copy that the fault msb_2r_missized needs | 498 s | 20 min |
| VREF/3 check on the extracted ladder, after the sign-off | 13 s | |
| driver timing on the extracted switch cells, every bit at tt, ss and ff | 21 s | |
| operating point of the switch bank, schematic against extracted | 19 s | |
| total | 1,875 s | 60 min |

The sign-off times are the ones that `signoff run` printed for each check, and the other steps are the differences between the step stamps that `.ci/run` prints. The pytest step is 9 s over its budget. By `pytest --durations` on two cores outside CI, most of it is the sizing (46 s), the driver transients (34 s) and the two bench runs of the bench comparison (18 s). One run of each bench on the schematic, on one core with plain ngspice and the kit's combined library, took 6.8 s (linearity), 6.5 s (settling), 7.6 s (glitch) and 4.4 s (multiplier), loading included. Those runs were made outside CI in a scratch folder, with a wrapper deck that adds the models and cells to the xschem netlist. The benches will run on the extracted block once it is laid out, and each later change that adds cells or benches must measure this table again in the same way and replace it.

## Simulation cost of the extracted switches

Magic extracts every finger of a multi-finger device as its own transistor, so each switch and driver device is drawn as a few wide fingers. The extracted switch bank (sw_bit0 to sw_bit7 and sw_term) holds 246 transistors, drivers included, as many as the fingers of the schematic netlists.

`make time-bank-op` (the module `lusgen.checks.bank_op`) runs one ngspice operating point of the whole bank at code 128 and tt, each leg loaded by 2R to vdd/2, once on the schematic netlists and once on the extracted ones, one after the other on core 0. In the CI run of commit d21077e it took 3.8 s on the schematic netlists and 3.9 s on the extracted ones, 1.02 times as long, with every leg voltage equal within 1 uV. The CI run of 9349bc3 gave the same ratio, and the run above gave 4.9 s and 6.5 s, 1.33 times, so the ratio moves by a third from run to run. Most of each run is the load of the kit's model library. The earlier cells, drawn with one unit finger per unit, held 2,006 extracted transistors and took 92 s for the same kind of operating point.

## The kit's ngspice setting

Every run folder that `lusgen.spice` makes gets the kit's `set ngbehavior=hsa`, and the sign-off configuration sets it in `[spice] init`. The bank operating point above was run once more outside CI with a `.spiceinit` that holds only `set num_threads=1`, from the same decks in a scratch folder. Every leg voltage printed the same to seven digits on both netlists, and the runs took 4.6 s (schematic) and 5.0 s (extracted) against 3.8 s and 3.7 s with the setting, all on one core. In one run of the sizing with the earlier unit gate, r_L at ss, 125 C and 3 V went from 3497.58 to 3498.12 ohm (0.015 %) with the setting.
