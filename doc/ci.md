# CI time

`.ci/run` must end within 60 minutes on a 2-core machine, and r2r_dac8's own sign-off must leave room for the later blocks of the family. This page gives the measured CI job, the comparison of r2r_dac8's sign-off with that of commit 33aa645, what was changed to shorten it, and the family's budget.

## The CI job

The table below was measured on a clean clone of commit 5f08a60, run as `HOME=$(mktemp -d) taskset -c 4,5 env CI=true bash .ci/run` beside the project's shared folder, on 2026-12-26. Cores 0 to 3 of the same machine ran the two sign-offs of the comparison below at the same time, so the job shared the machine's memory and disk with them. The whole job took 2,027 s. The sign-off of r2r_dac8 ended in SIGNOFF PASS, and the sign-off of the bipolar option in SIGNOFF OPEN, with every open row in `signoff/pending`.

At that commit the sign-off of r2r_dac8 holds the laid-out block with its LEF abstract, its resistance view r2r_dac8_rc, the ladder r2r_ladder8, the switch cells sw_term and sw_bit0 to sw_bit7, the matched pair pair_nfet5, the seven size variants of the block (`doc/generator.md`), the four benches of r2r_dac8 on its extraction, the linearity and settling benches of the resistance view at one point, and eight faults. The sign-off of the bipolar option holds opamp5v with its two matched pairs, its three benches at the seven corners and 40 offset samples, and one fault.

| Step | Measured on 2 cores | Budget on 2 cores |
|---|---|---|
| Python environment | 10 s | |
| build from source (both sizings with their ngspice runs, netlists, xschem views and netlists, layout of every cell and of the seven variants, GDS, one extraction of 13 cells, the LEF and the compiled Verilog-A model) and the layout check | 106 s | 5 min |
| layout check and VREF/3 on the seven size variants | 33 s | |
| pytest (766 tests passed, 1 expected miss) | 228 s | 4 min |
| r2r_dac8 sign-off, in all | 1,509 s | |
| of which DRC, LVS and extraction of 20 cells, the LEF and rebuilt checks | 130 s from the start of the sign-off (drc 130 s, lvs 112 s, pex 112 s, side by side) | 6 min |
| of which the benches: 4 benches at 42 points, 280 mismatch runs of the linearity bench, 30 of the pair's offset bench and one run of each of the two benches of the resistance view | about 1,117 s (the spec check ended 1,247 s from the start) | 20 min |
| of which the eight faults | 261 s | 20 min |
| sign-off of the bipolar option: DRC, LVS and extraction of 3 cells, the op-amp's 3 benches at 7 corners and 40 offset samples, and one fault | 92 s (drc 6 s, lvs 5 s, pex 5 s, spec 85 s, faults 6 s) | 8 min |
| summing-node capacitance of the bipolar option | 5 s | |
| nodal recompute of the 323 linearity runs of the sign-off | 3 s | |
| Verilog-A model against the extracted block, 12 runs | 12 s | |
| VREF/3 check on the extracted ladder, after the sign-off | 5 s | |
| wire resistance of the legs and rails | under 1 s | |
| driver timing on the extracted switch cells, every bit at tt, ss and ff | 14 s | |
| operating point of the switch bank, schematic against extracted | 10 s | |
| total | 2,027 s | 60 min |

The sign-off times are the ones that `signoff run` printed for each check, and the other steps are the differences between the step stamps that `.ci/run` prints. Each check's time in the sign-off counts from the start of the run, except the faults, which start when the spec check ends. The checks after the sign-off share the extraction that the build made (`build/extract.stamp`), so none of them extracts again.

A clean clone of 16903dd, which differs from 5f08a60 only in this page, then ran the same job alone on cores 0 and 1 of the otherwise idle machine. It took 1,874 s, with pytest at 180 s (766 passed, 1 expected miss), the r2r_dac8 sign-off at 1,396 s (its spec check ended 1,145 s from its start, and its faults took 250 s) and the same two verdicts. The clean-clone run of commit 806d119, whose faults were listed in their older order, took 1,951 s in the same way, with the r2r_dac8 sign-off at 1,457 s. The run of fb24e7f, before any of the changes below, took 2,415 s, with that sign-off at about 2,175 s.

## r2r_dac8's sign-off against 33aa645

The two commits ran side by side, each from a clean clone beside the shared folder with an empty HOME and `CI=true`. Each clone was built with `make setup`, `make all`, `make extract` and `make views` on its own core pair, and the two `signoff run signoff/r2r_dac8.toml` started in the same second, 33aa645 under `taskset -c 0,1` and 5f08a60 under `taskset -c 2,3`. The scripts that did this were not committed. The CI job above ran on cores 4 and 5 at the same time.

| Part of the sign-off | 33aa645 | 5f08a60 |
|---|--:|--:|
| drawn checks (drc, lvs, pex of 18 and 20 cells) | 88 s | 115 s |
| benches, to the end of the spec check | 1,360 s | 1,143 s |
| eight faults | 600 s | 261 s |
| whole sign-off | 2,049 s | 1,520 s |
| verdict | SIGNOFF PASS | SIGNOFF PASS |

5f08a60 took 0.742 times as long as 33aa645. Both reports hold the same 349 figures of the rows at their points (every corner and grid point, the 7 monotonic yields of 40 samples each and the area), the same 480 run folders, and the same eight faults, all caught. A script outside the repository compared every row figure and every figure that the 480 runs printed (3,964 in all). Figures in LSB were held within 0.001 LSB, currents within 0.1 %, times within 1 %, the pair's offset within 0.1 %, the glitch energy within 1 %, and codes, yields and areas to be equal. None was outside. Every figure of the linearity, multiplier and pair benches is equal. The largest changes are 0.08 % of a settling time (0.606168 to 0.605691 us at ss_rlow, -40 C, 3.0 V), 0.06 % of the resistance view's settling time, and 0.77 % of a glitch energy (2.85067 to 2.82862 nV*s for the falling transition at ss_rlow, -40 C, 3.0 V).

Two earlier comparison runs of the same kind missed the bar. 3ce19cb took 1,445 s against 1,917 s (0.754), and 806d119, with longer bench steps, 1,452 s against 1,932 s (0.752), with the CI job on the other cores. In both the faults started in the order of the configuration, and the longest fault started third, so that its 42 linearity runs ran alone on one core for the last 106 s. 5f08a60 lists the faults longest first.

## What was changed

### Fault builds

Each fault's patch is built in a copy of the built tree. Until 3ce19cb, a patch of any source under `lusgen/` made the copy redo the whole sizing, with its 25 ngspice runs of the switches and the op-amp, and draw all 76 cells again. Now the sizing keeps each ngspice run in `build/sizing_runs` under a key of the deck's text, the start-up settings and the files that it names, and takes an unchanged deck's output from there. lusgen.build writes a netlist or Magic script only where its text changed, and make draws each cell by its own rule, after the subcells that its layout reads. `tests/test_incremental_build.py` patches a copy of the built tree and holds both to this.

| Fault | Its patch touches | What its build remade at 33aa645 | What its build remade at 5f08a60 | Build at 33aa645 | Build at 5f08a60 | Fault in all at 5f08a60 |
|---|---|---|---|--:|--:|--:|
| msb_2r_missized | the resistor array | the sizing with 25 ngspice runs, 76 cells | r2r_ladder8, r2r_dac8, r2r_dac8_rc | 95 s | 3 s | 260 s |
| poly_spacing_cut | the resistor array | the same | the ladder's ring and the ladder, r2r_dac8, r2r_dac8_rc, the op-amp's nulling resistor with its ring, opamp5v | 105 s | 5 s | 133 s |
| open_ladder_segment | the resistor array | the same | r2r_ladder8, r2r_dac8, r2r_dac8_rc | 104 s | 3 s | 33 s |
| guard_ring_removed | the resistor array | the same, 74 cells | r2r_ladder8, r2r_dac8, r2r_dac8_rc, the op-amp's nulling resistor, opamp5v | 95 s | 5 s | 5 s |
| end_dummy_missing | the resistor array | the same, 76 cells | the same five cells | 92 s | 4 s | 5 s |
| ring_unjoined | the block generator | the same | r2r_dac8, r2r_dac8_rc | 77 s | 2 s | 4 s |
| model_bits_swapped | the Verilog-A model | the compiled model | the compiled model | under 1 s | under 1 s | 19 s |
| model_pole_halved | the Verilog-A model | the compiled model | the compiled model | under 1 s | under 1 s | 19 s |

The times come from the fault folders of the comparison run above, from the time of each build's command line to that of its log. At 5f08a60 every build whose patch touches `lusgen/` ran the sizing again, which took all 25 of its ngspice runs from the store. The op-amp's nulling resistor is a row of the resistor array, so a patch of the array redraws it and opamp5v above it, and that is what it touches. The faults that change a layout still run their own check in full: msb_2r_missized simulates the dnl row at its 42 points on one core, and poly_spacing_cut runs the DRC of every cell of the library, because the sign-off checks the library as one layout.

### Transient benches

The settling bench must see each full-scale step settle within its 1.5 us hold, and it takes the value at the end of the hold as the final value. Its settling times on the grid lie between 0.61 and 0.91 us, and the slowest tail has a time constant near 0.15 us. A hold of 1.2 us would leave OUT about 0.1 LSB short of its final value and move the figures by about 3 %, so the holds and the stop time of 3.1 us stay. The band entry is interpolated between time points, so the step limit was raised from 1 to 10 ns. The glitch bench's step limit was raised from 0.5 to 5 ns, and its holds stay at 1 us.

| Bench | Point | Step limit before, after | Run before | Run after | Figure before | Figure after |
|---|---|---|--:|--:|--:|--:|
| settling | tt, 27 C, 3.0 V | 1 ns, 10 ns | 6.0 s | 1.4 s | 0.742346 us | 0.742040 us |
| settling | ss_rlow, -40 C, 3.0 V | 1 ns, 10 ns | 5.7 s | 1.4 s | 0.606168 us | 0.605691 us |
| settling | ff_rhigh, 125 C, 3.0 V | 1 ns, 10 ns | 6.9 s | 2.0 s | 0.908206 us | 0.907949 us |
| glitch | tt, 27 C, 3.0 V | 0.5 ns, 5 ns | 7.1 s | 1.5 s | 5.08324 nV*s | 5.07971 nV*s |
| glitch | ss_rlow, -40 C, 3.0 V | 0.5 ns, 5 ns | 7.4 s | 1.7 s | 3.18507 nV*s | 3.20125 nV*s |
| glitch | ff_rhigh, 125 C, 3.0 V | 0.5 ns, 5 ns | 8.0 s | 2.2 s | 7.58657 nV*s | 7.59845 nV*s |
| settling_rc | tt, 27 C, 3.0 V | 1 ns, 10 ns | 84.9 s | 13.4 s | 0.743041 us | 0.742614 us |

These runs used plain ngspice on the sign-off's decks and netlists of 33aa645, with the step limit changed in a copy of the deck, each on a core of its own, four at a time, with the sign-off's start-up file. The settling_rc times are those of the next table, and its figures those of the comparison run. The glitch energy is not settled to better than about 0.5 % by the step alone: at ss_rlow, -40 C, 3.0 V it came out at 3.2085, 3.1968, 3.1851, 3.2074, 3.2013 and 3.2013 nV*s with step limits of 0.1, 0.25, 0.5, 1, 2 and 5 ns. The settling rows are judged to 1 % of a time, and the glitch energy, a stretch row with no limit, was held to the same 1 % in the comparison.

### One run of each bench on one core

| Bench | Netlist | 33aa645 | 5f08a60 |
|---|---|--:|--:|
| linearity | r2r_dac8, capacitance only | 5.2 s | 5.2 s |
| settling | r2r_dac8, capacitance only | 5.5 s | 1.3 s |
| glitch | r2r_dac8, capacitance only | 6.9 s | 1.6 s |
| multiplier | r2r_dac8, capacitance only | 2.1 s | 2.5 s |
| linearity | r2r_dac8_rc, with wire resistance | 85.8 s | 85.8 s |
| settling | r2r_dac8_rc, with wire resistance | 84.9 s | 13.4 s |
| pair_offset | pair_nfet5, one mismatch sample | 0.18 s | 0.19 s |

Each time is the shorter of two runs at tt, 27 C and 3.0 V (the pair's first sample at tt), with plain ngspice on the deck and netlist of the sign-off in the comparison run above and the sign-off's start-up file, after both sign-offs had ended. The two commits ran side by side, 33aa645 on core 0 and 5f08a60 on core 2. Model loading is included. The linearity and multiplier decks are the same at both commits, so their differences (up to 0.4 s) are the noise of the machine. The two runs of the resistance view are why the binding rows run on the extraction with capacitance only (`doc/layout.md`). Each later change that adds cells or benches must measure this page again in the same way and replace it.

### The kit's hsa setting

The sign-off writes `set ngbehavior=hsa` into the start-up file of every run of a sky130 configuration, and `signoff/r2r_dac8.toml` repeats it in `[spice] init`. Every bench of both sign-offs was run with and without it, on copies of the run folders of the sign-off of 59fdb8c (r2r_dac8) and of the bipolar option's sign-off on the same tree, with plain ngspice, at tt and at one or two extreme corners. Each run was repeated, and the table gives the shorter.

| Bench | Point | With hsa | Without | Figures |
|---|---|--:|--:|---|
| linearity | tt, 27 C, 3.0 V | 4.78 s | 3.97 s | equal |
| linearity | ss_rlow, -40 C, 3.0 V | 3.91 s | 3.79 s | within 1.2e-5 LSB |
| linearity | ff_rhigh, 125 C, 3.0 V | 5.68 s | 4.00 s | within 2e-6 LSB |
| linearity | tt, first mismatch sample, 27 C, 3.3 V | | | largest DNL 0.1836 LSB with hsa, 0.0622 LSB without |
| settling | tt, ss_rlow, ff_rhigh | 4.5 to 5.3 s | 4.7 to 5.1 s | equal |
| glitch | tt, ss_rlow, ff_rhigh | 6.2 to 6.5 s | 6.3 to 6.4 s | within 0.38 % |
| multiplier | tt, ss_rlow, ff_rhigh | 1.5 to 2.2 s | 1.4 to 1.5 s | within 1.1e-5 LSB |
| linearity_rc | tt, 27 C, 3.0 V | 74.4 s | 49.1 s | equal |
| settling_rc | tt, 27 C, 3.0 V | 82.9 s | 76.7 s | equal |
| pair_offset | three mismatch samples at tt | 0.17 s | 0.2 s | offsets 0.23, 5.45, 6.03 mV with hsa and 1.08, 6.38, 5.21 mV without |
| opamp_ac | tt and ss_rlow | 0.69 s | 1.02 s | within 0.07 % |
| opamp_swing | tt and ss_rlow | 17.4 to 19.1 s | 0.9 s | within 0.05 % |
| opamp_offset | three mismatch samples at tt | 0.28 s | 0.44 s | offsets 0.10, 1.16, 0.71 mV with hsa and 0.82, 0.10, -0.41 mV without |

Without the setting a mismatch sample draws other values for the same seed, so every bench that runs mismatch samples moves: the linearity bench (its 280 samples of the monotonic row), pair_offset and opamp_offset. Over seeds 1 to 40 the pair's offset sigma came out at 3.25 mV with the setting and 2.72 mV without, and the op-amp's at 0.553 and 0.522 mV, which 40 samples cannot tell apart. The sign-off has one start-up file for every run of a configuration, so a bench cannot drop the setting alone while its deck is a plain [[bench]] deck. Both sign-offs keep it. The benches whose figures stayed (settling, glitch, multiplier, the two of the resistance view, opamp_ac and opamp_swing) would save about 45 s of one core in r2r_dac8's sign-off and about 120 s in the bipolar option's, most of it opamp_swing's 501-point DC sweep, which with the setting starts gmin stepping at 410 to 458 of its points. That saving is not taken.

In hsa mode ngspice solves every point of a DC sweep from the start. A sweep of a source that no device sees took 25 Newton iterations a point with the setting, and a sweep that held the code fixed took 2 a point without it. The linearity sweep took 8,062 iterations at tt with it and 5,871 without, because each code step flips at least one bit's break-before-make driver, whose gates close a loop. A Gray-code order of the codes took 5,867 iterations without the setting, the same as the binary order.

### The linearity run of 4.4 and 5.0 s

An earlier page measured one linearity run at 4.4 s on f3d31bf and 5.0 s on fb24e7f, between which the supply straps came in. Both commits were built again in worktrees, and the same deck ran on each extraction ten times, alternating, on cores 4 and 5. The medians were 4.95 s for f3d31bf and 4.93 s for fb24e7f, with 8,062 Newton iterations each and output files equal to the last digit. The two extracted netlists hold the same 246 transistors, 29 resistors and 697 capacitors on the same 110 nodes, and differ only in 121 capacitor values, all on VDD or VSS (61 fF more in all, 44 fF of it between VDD and VSS). A DC sweep does not use a capacitor's value. The capacitors do cost time by their number: with all 697 taken out, a run took 4.52 s, because the matrix holds 8,943 entries instead of 10,285. There was no growth to remove. The earlier 5.0 s was most likely measured on a loaded machine, since one loaded run here took 10.4 s of wall time for 5.1 s of its own.

### Post scripts

numpy's BLAS started a thread on every core of the machine at import. Each post script of the benches now runs with one BLAS thread (`lusgen/benches/__init__.py`), which took one run of the linearity post script from 0.81 s to 0.14 s of processor time on the 8-core machine, in 0.19 s of wall time either way.

## The family's budget

| Line | On 2 cores | Source |
|---|--:|---|
| environment, build, layout checks and pytest | 6.3 min | measured, CI job of 5f08a60 |
| r2r_dac8 sign-off with its seven size variants | 25.2 min | measured, CI job of 5f08a60 |
| checks after the sign-offs | 0.8 min | measured, CI job of 5f08a60 |
| bipolar option | 1.5 min now, 8 min when the block is built | measured with opamp5v alone, and the plan's line |
| segmented 10-bit DAC | 10 to 11 min | the plan's line, from the measured unit costs |
| library on 5 V supplies | about 6 min | the plan's line |
| family | about 56 to 57 min | |

The r2r_dac8 sign-off came down by about 11 minutes from the 2,175 s of fb24e7f, more than the 6 minutes that the plan asked before the segmented DAC is filed. The family still comes within about 3 to 4 minutes of the hour, so each later block must measure its own line. The CI job above shared its machine with the comparison run, so its lines are, if anything, long.

## Simulation cost of the extracted switches

Magic extracts every finger of a multi-finger device as its own transistor, so each switch and driver device is drawn as a few wide fingers. The extracted switch bank (sw_bit0 to sw_bit7 and sw_term) holds 246 transistors, drivers included, as many as the fingers of the schematic netlists.

`make time-bank-op` (the module `lusgen.checks.bank_op`) runs one ngspice operating point of the whole bank at code 128 and tt, each leg loaded by 2R to vdd/2, once on the schematic netlists and once on the extracted ones, one after the other on core 0. In the CI run above the schematic's took 6.3 s and the extracted netlists' 0.66 times as long, with every leg voltage equal within 1 uV. Earlier CI runs gave ratios from 0.81 to 1.33, and this one 0.66, so the ratio moves by half or more from run to run. Most of each run is the load of the kit's model library.
