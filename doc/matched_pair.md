# Matched pair

`lusgen.primitives.matched_pair` draws two identical thick-oxide transistors, A and B, for an input pair or a current mirror. Each device is split into an even number of equal units, and the units of both devices are interleaved along one row in the common-centroid pattern ABBA, repeated as often as needed. Dummy units close the row at both ends, and a closed guard ring surrounds it. The cell pair_nfet5 is the nfet pair for the input stage of the later buffer.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| name | | cell name |
| device | "nfet" | "nfet" for sky130_fd_pr__nfet_g5v0d10v5, "pfet" for sky130_fd_pr__pfet_g5v0d10v5 |
| w | 4.0 | width of one unit in um, at least 0.42 |
| l | 1.0 | length of every unit in um, at least 0.5 |
| fingers | 4 | units per device, an even number of at least 2 |
| dummies | 1 | dummy units at each end of the row, 0 or more |
| kit_name | "sky130A" | the only kit that lusgen draws for |

Any other value raises a ValueError when you call the function, and another kit name raises a KitError. Each device has a total width of fingers x w at length l.

## Ports

| Port | Layer and place | Notes |
|---|---|---|
| A_D, B_D | metal 2, right edge | drains of A and B |
| A_G, B_G | metal 2, left edge | gates of A and B |
| S | metal 2, right edge | common source of both devices |
| VSS (nfet) or VDD (pfet) | metal 1, left side of the ring | body, guard ring and dummies |

The subcircuit has the ports in the order A_D A_G B_D B_G S, then VSS or VDD.

## Layout

Every unit is one finger drawn by the kit's generator (`magic::gencell` with guard 0, full_metal 1 and the gate contact on top), so the units are alike in every layer. The row runs from the left as follows, shown for pair_nfet5.

| Position | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Unit | DL1 | A1 | B1 | B2 | A2 | A3 | B3 | B4 | A4 | DR1 |

The units sit 2.18 um apart (l + 1.18 um), each on its own diffusion. In the left half of the active row each unit has its source at the left, and in the right half at the right, so the row is its own mirror image and a gradient along it moves A and B alike. Three metal 2 rails run under the row, S nearest the diffusion, then A_D and B_D. Each source and drain strip comes down on metal 1 to its rail and meets it with a via. The gate contacts rise on metal 1 to two metal 2 tracks above the row, A_G below B_G. The dummies have their source and drain strips tied down to the ring and their gates up to it.

The ring is a p-tap on VSS for an nfet pair and an n-tap on VDD in an n-well for a pfet pair. Both use the medium-voltage tap layers. The SPICE subcircuit repeats each unit as its own instance in row order, without m, so that LVS merges the parallel units as it merges the extracted ones. The dummies are instances with all four terminals on the body net, which LVS drops as shorted.

## pair_nfet5

pair_nfet5 is `matched_pair("pair_nfet5", "nfet", w=4.0, l=1.0, fingers=4, dummies=1)`, so each device is 16 um by 1 um in four units, with one dummy at each end.

| Figure | Value | Run |
|---|---|---|
| drc, lvs, pex | pass | the sign-off of the CI run of commit 9349bc3 (`doc/ci.md`) |
| area | 343.74 um2 | the same run, pair_nfet5.area_um2 |
| cell outline | 29.02 um x 11.45 um | cell.bounds |
| sigma of offset_mv over 30 samples | 3.504 mV | the same run, stretch row pair_offset |

The extracted wiring (28.22 fF) and the LVS device count (10 devices and 6 ports match) come from an earlier run of a scratch configuration that held only this cell, made before the cell entered signoff/r2r_dac8.toml and deleted after it.

## Offset

The bench benches/pair_offset.sp connects both devices as diodes, drain to gate, each fed 10 uA from VDD. The common source and the body are at ground. It prints `offset_mv = 1000 * (v(ga) - v(gb))`, the gate-voltage offset at equal currents.

At this bias each unit carries 2.5 uA at a gate voltage of 0.877 V, 66 mV above its threshold of 0.812 V, with gm/Id = 14.6 per V (ngspice op at tt, 27 C).

| Run | Samples | Sigma of offset_mv |
|---|---|---|
| hand estimate, below | | 2.90 mV |
| sign-off stretch row on the extracted cell, `signoff run ... --only spec` and `signoff sim ... pair_offset --samples 30` | 30, seeds 1 to 30 | 3.50 mV |
| tests/test_matched_pair.py on the schematic, tt_mm section | 30, seeds 1 to 30 | 3.57 mV |
| the same deck in a scratch folder | 300, seeds 1 to 300 | 3.19 mV |
| the same deck in a scratch folder | 1,500, seeds 1 to 1,500 | 3.00 mV |
| the same deck without a seed for each sample | 1,500 | 2.92 mV |

A sigma from 30 samples has a relative standard error of 1/sqrt(2 x 29), or 13 %, so the two 30-sample figures lie 1.6 and 1.8 of those above the estimate. The sign-off and the test draw different values because the extracted netlist lists the units in another order. Run on the extracted netlist, the test's loop gives the sign-off's first three samples to 7 digits.

### Hand estimate

The kit gives sky130_fd_pr__nfet_g5v0d10v5 one mismatch term, a threshold shift in delvto (models_fet.spice, the subcircuit of that name).

    sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)

with sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-3 in models_global.spice, whose comment reads "data 11.6/sqrt(2)" for the pair. The models run at `.option scale=1.0u`, so w and l are in um and the coefficient is 8.2 mV um. The mismatch section tt_mm sets MC_MM_SWITCH = 1 and mismatch_factor = 1. The terms on mobility (mulu0) and oxide thickness (deltox) are commented out in this device, so there is no current-factor mismatch, and the offset at equal currents is the threshold difference at any bias.

Each unit of 4 um by 1 um draws its own threshold shift with a sigma of 8.2 / sqrt(4 x 1) = 4.1 mV. The four units of one device in parallel shift its gate voltage by the mean of their shifts, with a sigma of 4.1 / sqrt(4) = 2.05 mV, which equals 8.2 / sqrt(W L) for W = 16 um and L = 1 um. The offset is the difference of two such devices.

    sigma(offset) = sqrt(2) x 8.2 mV um / sqrt(16 um x 1 um) = 2.90 mV

`offset_sigma_mv(device, w, l, fingers)` in the primitive computes this figure, and for a pfet pair it takes 12 mV um from sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5. The test reads both coefficients from the kit's models_global.spice and checks the constants against them.

### Seeds

ngspice 45 draws the kit's AGAUSS terms as it reads the deck, and the `set rndseed` that lusgen.spice.run_batch writes to .spiceinit does not fix those draws. Three runs of one deck gave three different values. The test's deck therefore runs one control loop in which sample k calls `setseed k` and then `mc_source`, which reads the circuit again and draws it anew. The sign-off sets `.option seed=k` for its sample k, which draws the same values.

The test passes when the 30-sample sigma is within 35 % of the hand estimate. That is about 2.7 standard errors of the sigma, so a run of the unchanged design passes, while a factor of 2 in either direction fails.

## Sign-off entries

The cell, its bench `pair_offset` and the stretch row of the offset are listed in signoff/r2r_dac8.toml, so every sign-off draws, checks and extracts pair_nfet5 and prints the sigma of its offset at tt.
