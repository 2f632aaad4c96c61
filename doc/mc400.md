# Mismatch Monte Carlo of r2r_dac8

r2r_dac8 is the 8-bit voltage-mode R-2R ladder DAC of lusgen. Each data bit drives one 2R leg of res_high_po units from VREFH or VREFL through a pair of thick-oxide switches. This page gives the spread of its largest DNL and end-point INL over 400 mismatch samples of the extracted block, and sets it beside the numpy estimate with which the sizing chose the unit width.

## What was run

Each sample is the linearity bench `build/benches/tb_linearity.spice` on the extracted netlist `build/extracted/r2r_dac8.spice`, at tt, 27 C and 3.3 V, with VREFH at VDD, VREFL at ground and 2 pF on OUT. The deck is made as the datasheet's stand-in makes its decks. It holds the tt section of the kit's library with the mismatch switch MC_MM_SWITCH at 1, `.option seed=N wnflag=1`, `.temp 27` and `.param vdd=3.3`. The seeds run from 1001 to 1400, apart from the sign-off's seeds 1 to 40. Each run has its own folder and one ngspice thread with the sign-off's setup in `cace/spiceinit`. The bench's own post code, `lusgen.benches.linearity.measure`, reads the figures of each run. A failed run fails the target once the other runs have finished, and so does a samples file with a value that can't be read.

A deck from `lusgen.mc400.deck` with seed 1 wrote the same linearity.txt as the sign-off's `tt_sample_1` run, byte for byte, in a check made once when the target was written. A seed here therefore draws as the same seed in the sign-off.

You make it again with the command below. The runs go to a pool of JOBS workers, 2 by default, and the report step runs in the datasheet environment `.venv-cace`, which has matplotlib.

```
make mc400 JOBS=7
```

| Run | Value |
|---|---|
| date | Fri Dec 25 18:46:30 UTC 2026 |
| commit | 1b89969 |
| uncommitted changes in the work tree | no |
| samples | 400, seeds 1001 to 1400 |
| workers | 7 |
| time of the runs | 190 s |
| ngspice | ngspice-45 |
| run step | `python -m lusgen.mc400 run --jobs 7 --make 'make mc400 JOBS=7'` |

## Results

The percentiles interpolate linearly between the sorted values of the 400 samples. A sample counts above the limit when its figure is larger than 0.5 LSB, and a value of exactly 0.5 LSB does not count. A sample is monotonic when every |DNL| is below 1 LSB.

| Figure | 50th percentile (LSB) | 90th (LSB) | 99th (LSB) | above 0.5 LSB | largest (LSB) |
|---|---|---|---|---|---|
| largest \|DNL\| | 0.098 | 0.213 | 0.385 | 0.0 % | 0.446 (seed 1343, code 127) |
| largest \|INL\| | 0.063 | 0.118 | 0.194 | 0.0 % | 0.224 (seed 1343, code 125) |

| Figure | Value |
|---|---|
| monotonic samples | 100.0 % |
| largest \|DNL\| without mismatch | 0.0023 LSB at code 0 |
| largest \|INL\| without mismatch | 0.0037 LSB at code 83 |

![Largest DNL and INL of each sample](mc400.png)

The bars are the samples of the extracted block. The black outline is the sizing's numpy ladders, scaled to the same number of samples, and the dotted lines are the two 99th percentiles.

## Against the sizing's estimate

The sizing drew 1000 numpy ladders with seed 130 (`lusgen.sizing.resistor`). Every unit is 1 + sigma x a standard normal draw with a sigma of 0.1123 % from `build/sizing.json`. Each leg is two units, each rung one unit and the termination two units, and the switches are ideal. The sizing holds the DNL percentiles (p95 0.255 LSB, p99 0.337 LSB, 0.0 % above the limit) but no INL. Both were made again here from the same draws with `mismatch_draws`, `ladder_outputs` and the sizing's unit sigma, and the DNL 99th percentile came out as the sizing's.

| Figure and source | 50th percentile (LSB) | 90th (LSB) | 99th (LSB) | above 0.5 LSB |
|---|---|---|---|---|
| \|DNL\|, extracted, ngspice | 0.098 | 0.213 | 0.385 | 0.0 % |
| \|DNL\|, numpy ladders | 0.101 | 0.213 | 0.337 | 0.0 % |
| \|INL\|, extracted, ngspice | 0.063 | 0.118 | 0.194 | 0.0 % |
| \|INL\|, numpy ladders | 0.063 | 0.115 | 0.169 | 0.0 % |

The DNL 99th percentile of the run, 0.385 LSB, is 14.3 % above the numpy one of 0.337 LSB, within the 20.0 % that this page allows. The 99th percentile of the run lies outside the range of the numpy sets of 400. Of the 200 sets, 1 reaches a 99th percentile as high, and 9 samples of the run lie above the 99th percentile of all sets pooled, 0.332 LSB, where 4 are expected.

The INL 99th percentile of the run, 0.194 LSB, is 14.3 % above the numpy one of 0.169 LSB, within the 20.0 % that this page allows. The 99th percentile of the run lies outside the range of the numpy sets of 400. Of the 200 sets, 1 reaches a 99th percentile as high, and 8 samples of the run lie above the 99th percentile of all sets pooled, 0.169 LSB, where 4 are expected.

A 99th percentile rests on the few largest samples, so it moves from one set of samples to the next. The table gives two ranges for each statistic. The first comes from 2000 resamples of the run's own samples (seed 400), the second from 200 numpy sets of 400 ladders each (seed 401), drawn as the sizing draws its ladders. Each range holds the middle 90 % of the statistic. The last column says whether the run lies inside the range of the numpy sets.

| Figure | Statistic | run (LSB) | range by resampling the run (LSB) | numpy, 1000 (LSB) | range of numpy sets of 400 (LSB) | run inside |
|---|---|---|---|---|---|---|
| DNL | median | 0.098 | 0.091 to 0.106 | 0.101 | 0.094 to 0.107 | yes |
| DNL | 90th percentile | 0.213 | 0.197 to 0.234 | 0.213 | 0.197 to 0.225 | yes |
| DNL | 99th percentile | 0.385 | 0.333 to 0.407 | 0.337 | 0.294 to 0.360 | **no** |
| DNL | mean | 0.116 | 0.109 to 0.122 | 0.116 | 0.110 to 0.121 | yes |
| INL | median | 0.063 | 0.059 to 0.066 | 0.063 | 0.060 to 0.067 | yes |
| INL | 90th percentile | 0.118 | 0.111 to 0.123 | 0.115 | 0.109 to 0.121 | yes |
| INL | 99th percentile | 0.194 | 0.168 to 0.204 | 0.169 | 0.151 to 0.185 | **no** |
| INL | mean | 0.070 | 0.068 to 0.073 | 0.069 | 0.066 to 0.071 | yes |

The kit's model draws the body and the head of each unit on their own, while the numpy ladders draw one number per unit. The `show r : r` table in each run log gives every body and head as drawn, and over the 400 runs and 29 units they spread as below. The kit's sigma is that of its model file, 2.06 % / sqrt(W L) for the body and 6.3 % / sqrt(W) for the head with W and L in um, which the sizing also uses. The nominal column is the show table of the run without mismatch, and the kit column is `lusgen.kit` at 27 C.

| Part | mean ohm drawn | nominal ohm in the show table | kit ohm at 27 C | sigma drawn | sigma of the kit | kurtosis of the draws | draws beyond 3 sigma |
|---|---|---|---|---|---|---|---|
| body | 56567.0 | 56568.7 | 56482.1 | 0.1115 % | 0.1108 % | 3.001 | 0.31 % |
| head | 221.0 | 221.0 | 221.0 | 5.339 % | 5.306 % | 2.988 | 0.28 % |
| unit, body and head | 56788.0 | 56789.7 | 56703.1 | 0.1130 % | 0.1123 % |  |  |

A normal draw has a kurtosis of 3 and lies beyond 3 sigma in 0.27 % of cases. The largest DNL of 91.5 % of the samples sits at one of the major carries below, so the spread of the signed DNL there shows whether the run and the model scatter alike. Over 400 samples a spread is known to about 3.5 %.

| Code | sigma of the signed DNL, run (LSB) | numpy, 200 sets pooled (LSB) | difference |
|---|---|---|---|
| 127 | 0.1306 | 0.1286 | +1.5 % |
| 63 | 0.0649 | 0.0643 | +1.0 % |
| 191 | 0.0649 | 0.0643 | +1.0 % |

The show table gives the body 0.15 % above the kit's value at 27 C. The nominal body there equals the kit's body at the model's tnom of 30 C, so the table gives each body before its temperature coefficients act, and the head has none. A recompute from the show table that wants the resistance at 27 C has to apply them itself. The shift is common to every body, so the relative mismatch is the same either way.

The extracted block has 29 resistor units, 4 of them dummies with both ends on one net. The other 25 make the ladder, where the numpy ladder has 25. Without mismatch the extracted block has a largest |DNL| of 0.0023 LSB and |INL| of 0.0037 LSB from its switches and its wiring, where the numpy ladder has none.

The two estimates agree within 20.0 % in their 99th percentiles. The run's largest samples reach further than the numpy sets make likely. Its other statistics, the spread of the signed DNL at the major carries and the drawn unit sigma all match the model, so nothing on this page shows a cause other than the draws of these 400 seeds. The transistor mismatch of the switches is the one cause that this page does not measure. The nodal recompute below solves each sample's drawn resistors again, so a gap between it and the bench at the largest samples would point at the switches.

## Agreement with the nodal recompute

`lusgen.checks.recompute` solved the ladder of every sample again with numpy, from the resistor values that its run log shows and the on-resistance of the switch fingers, and held it to the bench. 400 of 400 samples agree within 0.05 LSB at every code and 0.03 LSB in each figure. The largest differences are +0.00123 LSB in the largest |DNL| (seed_1152), -0.00114 LSB in the largest |INL| (seed_1258) and 0.00135 LSB in an output voltage (seed_1152). The recompute leaves out the transistor mismatch of the switches, so whatever that mismatch adds to a sample's figures is part of these differences.

## Files

| File | Holds |
|---|---|
| `build/mc400/seed_N/run.sp` | the deck of seed N |
| `build/mc400/seed_N/run.log` | ngspice's output, with the `show r : r` table of every resistor as drawn |
| `build/mc400/seed_N/linearity.txt` | OUT and the VREFH current at every code |
| `build/mc400/nominal/` | the same run with the kit's mismatch switch off |
| `build/mc400/samples.csv` | the figures of every seed |
| `build/mc400/run.json` | the date, commit, time and nominal figures of the run |
| `build/mc400/summary.json` | everything on this page |
