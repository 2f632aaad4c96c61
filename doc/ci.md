# CI time

`.ci/run` must end within 60 minutes on a 2-core machine. The table below was measured on a clean clone of commit d21077e, run as `HOME=$(mktemp -d) taskset -c 0,1 env CI=true bash .ci/run` beside the project's shared folder, on 2026-12-25. The whole job took 423 s of wall time. At that commit the block holds the ladder r2r_ladder8 and the switch cells sw_term and sw_bit0 to sw_bit7 in wide fingers, and no bench exists yet.

| Step | Measured on 2 cores | Budget on 2 cores |
|---|---|---|
| Python environment (`make setup`, packages from PyPI) | 9 s | 5 min, with the build |
| build from source (sizing with its ngspice runs, netlists, layout of 10 cells, GDS, extraction, layout check) | 65 s | |
| pytest (278 tests passed, 1 expected miss) | 138 s | 3 min |
| sign-off: DRC, LVS and extraction of the 10 cells | 22 s (drc 5 s, lvs 8 s, pex 9 s) | 6 min |
| sign-off: benches | not run, no bench exists yet | 20 min |
| sign-off: four faults | 157 s | 20 min |
| VREF/3 check on the extracted ladder, after the sign-off | 10 s | |
| driver timing on the extracted switch cells, every bit at tt, ss and ff | 20 s | |
| operating point of the switch bank, schematic against extracted | 14 s | |
| total | 423 s | 60 min |

The sign-off times are the ones that `signoff run` printed for each check, and the other steps are the differences between the step stamps that `.ci/run` prints. Each later change that adds cells or benches must measure this table again in the same way and replace it.

## Simulation cost of the extracted switches

Magic extracts every finger of a multi-finger device as its own transistor, so each switch and driver device is drawn as a few wide fingers. The extracted switch bank (sw_bit0 to sw_bit7 and sw_term) holds 246 transistors, drivers included, as many as the fingers of the schematic netlists.

`make time-bank-op` (the module `lusgen.checks.bank_op`) runs one ngspice operating point of the whole bank at code 128 and tt, each leg loaded by 2R to vdd/2, once on the schematic netlists and once on the extracted ones, one after the other on core 0. In the CI run above it took 3.8 s on the schematic netlists and 3.9 s on the extracted ones, 1.02 times as long, with every leg voltage equal within 1 uV. Most of each run is the load of the kit's model library. The earlier cells, drawn with one unit finger per unit, held 2,006 extracted transistors and took 92 s for the same kind of operating point.

## The kit's ngspice setting

Every run folder that `lusgen.spice` makes gets the kit's `set ngbehavior=hsa`, and the sign-off configuration sets it in `[spice] init`. The bank operating point above was run once more outside CI with a `.spiceinit` that holds only `set num_threads=1`, from the same decks in a scratch folder. Every leg voltage printed the same to seven digits on both netlists, and the runs took 4.6 s (schematic) and 5.0 s (extracted) against 3.8 s and 3.7 s with the setting, all on one core. In one run of the sizing with the earlier unit gate, r_L at ss, 125 C and 3 V went from 3497.58 to 3498.12 ohm (0.015 %) with the setting.
