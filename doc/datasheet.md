# r2r_dac8 datasheet

r2r_dac8 is an 8-bit R-2R DAC on sky130A. Each data bit drives one 2R leg of a resistor ladder from VREFH or VREFL through a pair of thick-oxide switches, and OUT is the ladder's unbuffered output. Every figure here comes from the schematic netlists with 2 pF on OUT. VREFH is tied to VDD and VREFL to ground, except in the multiplier bench, which holds VREFL at VDD/2 and sweeps VREFH.

This datasheet was made by **CACE** on 2026-12-25. You can make it again with `make datasheet JOBS=6`, and with the plain ngspice stand-in by adding `STANDIN=1`.

## Ports

| Port | Direction | Description |
|---|---|---|
| D0 | input | data bit 0, 0 or VDD |
| D1 | input | data bit 1, 0 or VDD |
| D2 | input | data bit 2, 0 or VDD |
| D3 | input | data bit 3, 0 or VDD |
| D4 | input | data bit 4, 0 or VDD |
| D5 | input | data bit 5, 0 or VDD |
| D6 | input | data bit 6, 0 or VDD |
| D7 | input | data bit 7, 0 or VDD |
| VREFH | input | upper reference |
| VREFL | input | lower reference |
| OUT | output | ladder output, unbuffered |
| VDD | inout | supply of the switch drivers |
| VSS | inout | ground |

## How the figures were made

CACE ran every parameter of `cace/r2r_dac8.yaml` on the schematic. For each point it filled in a template sheet from `cace/templates`, netlisted it with xschem, ran ngspice on it and handed the run folder to `cace/scripts/post.py`. That script runs the bench's post script from `lusgen.benches`, the same one that the sign-off runs.

Each template is the bench's sheet as `lusgen.views.xschem` writes it to `xschem/`, with one code block added. The block includes the corner's model files, sets the temperature and supply, includes the block and its cells from `build/spice`, and writes the result file that CACE looks for. The test suite checks that every template begins with its committed sheet, so CACE runs the same bench as the sign-off. CACE netlists `xschem/r2r_dac8.sch` itself, and that netlist equals `build/spice/r2r_dac8.spice`.

CACE keeps four significant digits of each figure in its simulation summary, and the tables show those. The parameters run one at a time, each with its simulations in parallel, because CACE 2.13 swaps its standard output while a post script runs, and two parameters doing so at once hang it.

| Item | Value |
|---|---|
| Runner | CACE |
| Version | cace 2.13.0 |
| Simulator | ngspice-45 |
| Command | `cace cace/r2r_dac8.yaml -j 6 -s schematic --run-path build/cace/runs --max-runs 3 --no-progress-bar --parallel-parameters 1` |
| Date of the run | 2026-12-25T09:33:20+00:00 |
| Run time | 11 min 18 s on 6 cores |
| Simulations | 618 |
| Run folder | `build/cace/runs/RUN_2026-12-25_09-33-20` |

The rows on the grid run at the corners tt, ss, ff, sf, fs, ss_rlow, ff_rhigh, at -40, 27, 125 C and at 3.0, 3.6 V, as the specification in `signoff/r2r_dac8.limits.toml` asks. The monotonic row runs 40 mismatch samples at each corner's own temperature and supply. Sample N runs with `.option seed=N`, as the sign-off's sample N does, and the row's figure is the share of the samples with every DNL below 1 LSB.

## Results

Each row shows its worst value over all its points, the point where it occurs and the code or edge that the post script names beside it. A stretch row is measured and gates nothing.

| Row | Limit | Worst | Unit | At | Code or detail | Status |
|---|---|---|---|---|---|---|
| dnl | at most 0.5 | 0.006307 | LSB | fs, 125 C, 3.0 V | code 127 | met |
| inl | at most 0.5 | 0.01241 | LSB | sf, 27 C, 3.0 V | code 83 | met |
| monotonic | at least 0.95 | 1 | yield | tt | 40 of 40 samples monotonic, largest DNL 0.417 LSB at seed 40 | met |
| settling | at most 2 | 0.9007 | us | ff_rhigh, 125 C, 3.0 V | rising 0.9 us, falling 0.9007 us | met |
| vref_current | at most 100 | 76.2 | uA | ss_rlow, -40 C, 3.6 V | code 171 | met |
| gain_error | at most 0.5 | 0.00659 | LSB | fs, 125 C, 3.0 V | signed 0.00659 LSB | met (stretch) |
| glitch | none | 10.03 | nV*s | ss, 125 C, 3.6 V | code 127 to 128 10.03, back 9.801 nV*s | measured (stretch) |
| multiplier_gain_error | at most 0.5 | 0.0753 | LSB | ss_rlow, -40 C, 3.0 V | 0.0753 LSB with VREFH at 3 V | met (stretch) |
| inl_bsl | none | 0.006341 | LSB | sf, -40 C, 3.0 V | code 83 | measured (stretch) |

## Figures at every corner

Each cell is the row's worst value at that corner, over its temperatures and supplies.

| Row | Limit | tt | ss | ff | sf | fs | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.00371 | 0.003552 | 0.003911 | 0.006304 | 0.006307 | 0.005043 | 0.002855 |
| inl | at most 0.5 LSB | 0.00648 | 0.006499 | 0.006515 | 0.01241 | 0.01149 | 0.008705 | 0.004865 |
| monotonic | at least 0.95 yield | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| settling | at most 2 us | 0.7811 | 0.8879 | 0.6663 | 0.7811 | 0.7811 | 0.6566 | 0.9007 |
| vref_current | at most 100 uA | 64.63 | 57.25 | 75.16 | 64.63 | 64.63 | 76.2 | 56.44 |
| gain_error | at most 0.5 LSB | 0.00237 | 0.003696 | 0.002586 | 0.004627 | 0.00659 | 0.005495 | 0.002069 |
| glitch | none, nV*s | 7.092 | 10.03 | 4.544 | 7.161 | 7.012 | 4.629 | 9.925 |
| multiplier_gain_error | at most 0.5 LSB | 0.03996 | 0.05808 | 0.03003 | 0.03391 | 0.04916 | 0.0753 | 0.02276 |
| inl_bsl | none, LSB | 0.003379 | 0.003379 | 0.003436 | 0.006341 | 0.005895 | 0.00449 | 0.002585 |

![Figures against their limits at every corner](datasheet/corners.png)

## DNL and INL against code

The plot shows DNL and INL at tt, 27 C, 3.3 V and at the points where the largest DNL and the largest INL occur.

![DNL and INL against code](datasheet/linearity.png)

## Settling

The plot shows OUT after the full-scale rising and falling steps at tt, 27 C, 3.3 V and at the point with the slowest settling. The band is 0.5 LSB each side of the final value.

![Settling of both full-scale steps](datasheet/settling.png)

## Against the sign-off at tt, 27 C, 3.3 V

The sign-off's grid holds no 3.3 V point, so both ran one point of their own there. The datasheet's figures come from its parameters check_linearity_tt and check_settling_tt, and the sign-off's from `signoff sim signoff/r2r_dac8.toml linearity settling --schematic --corner tt --at vdd=3.3 --at temp=27 --samples 0 -j 2 --out build/datasheet/signoff_sim` (signoff 1.6c, 2026-12-25T09:44:38+00:00), whose runs are in `build/datasheet/signoff_sim/spec`. DNL and INL must agree within 0.01 LSB and settling within 1 %.

| Row | CACE | Sign-off | Unit | Difference | Allowed | Agrees |
|---|---|---|---|---|---|---|
| dnl | 0.002304 | 0.00230369 | LSB | +3.1e-07 | 0.01 LSB | yes |
| inl | 0.003666 | 0.00366582 | LSB | +1.8e-07 | 0.01 LSB | yes |
| settling | 0.7359 | 0.735853 | us | +4.7e-05 | 1 % | yes |

## Rows left out

The area row asks for a bounding box of the whole block (0.06 mm2) of at most 60000 um2. It is a figure of the layout, and r2r_dac8 has no layout yet, so neither CACE nor the stand-in has an area to read. The sign-off keeps the row pending.
