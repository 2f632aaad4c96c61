# The r2r_dac generator and its size variants

`lusgen.blocks.r2r_dac` draws an n-bit R-2R ladder DAC from a sizing. r2r_dac8 is its 8-bit block at the unit that the sizing picks today. The later blocks will ask the same generator for other units and bit counts, so it is signed off at several of them, each as a cell of its own in the r2r_dac8 sign-off.

## What the generator takes

`r2r_dac(bits, sizing, name=None, ladder_name=None)` returns the assembled cell with its netlist and its Magic script. The sizing is the dictionary that `make sizing` writes to `build/sizing.json`.

| Input | Where in the sizing | What it sets |
|---|---|---|
| bits | `bits` | the number of legs, switch cells and data pins |
| resistor unit | `resistor.device`, `width`, `length` | the strips of the ladder (res_high_po or res_xhigh_po, any kit width from 0.35 to 5.73 um; a width that the kit does not offer, or a length under 0.5 um or off the 0.01 um grid, is refused with an error that names it before anything is written) |
| end dummies | `resistor.dummies_per_end` | the unit-size dummies at each end of the row |
| switch unit | `switch.nfet_w`, `pfet_w`, `l` | the unit transmission gate |
| switch table | `switch.bits`, `switch.term` | the fingers of each bit's devices, exactly 2^i unit widths |
| finger cap | `switch.finger_cap_um` | the widest finger, which also sizes each driver |

The floorplan (rail widths, gaps, leg widths) is the `Floorplan` class of the module. The switch column's order and the leg routing follow from the bit count. The column's height and the ladder's level are chosen by the generator, so that no leg's metal 3 comes near the port wire of another (`doc/layout.md`). A unit or bit count for which no such floorplan exists within 100 um of extra column height is refused with an error.

## Size variants

The variants are listed in `lusgen/variants.toml`. Each is the sizing of `build/sizing.json` with the entries of its row changed. A width given without a length takes the sizing's length rule for the same unit resistance, a res_xhigh_po unit takes the length of the same resistance at the sizing's width, and a bit count other than 8 rebuilds the switch table for that count. `make variants` writes each variant's netlist to `build/spice/NAME.spice` and its sizing to `build/variants/NAME.sizing.json`, and draws its own ladder (r2r_ladderN_TAG) and block. The switch cells are shared with r2r_dac8, because a bit's cell depends only on the switch unit. The 10-bit block adds sw_bit8 and sw_bit9.

| Variant | Bits | Resistor unit | Unit at tt, 27 C | Size | Area |
|---|--:|---|--:|---|--:|
| r2r_dac8 (the block) | 8 | res_high_po 1.41 x 245 um | 56.70 kohm | 151.21 x 291.57 um | 44,088 um2 |
| r2r_dac8_w0p69 | 8 | res_high_po 0.69 x 120 um | 57.04 kohm | 130.33 x 261.52 um | 34,085 um2 |
| r2r_dac8_w2p85 | 8 | res_high_po 2.85 x 500 um | 57.09 kohm | 192.97 x 546.57 um | 105,472 um2 |
| r2r_dac8_xhigh | 8 | res_xhigh_po 1.41 x 38.4 um | 56.70 kohm | 151.21 x 261.52 um | 39,545 um2 |
| r2r_dac6 | 6 | res_high_po 1.41 x 245 um | 56.70 kohm | 118.31 x 283.17 um | 33,502 um2 |
| r2r_dac10 | 10 | res_high_po 1.41 x 245 um | 56.70 kohm | 259.95 x 343.67 um | 89,338 um2 |
| r2r_dac8_w0p35 | 8 | res_high_po 0.35 x 55 um | 55.69 kohm | 120.47 x 261.52 um | 31,506 um2 |
| r2r_dac8_w5p73 | 8 | res_high_po 5.73 x 400 um | 22.73 kohm | 276.49 x 446.57 um | 123,472 um2 |

The areas are the sign-off's figures NAME.area_um2 from `signoff run signoff/r2r_dac8.toml` on commit b0f2314, which printed the 2.85 um variant's as 1.0547e+05 um2, and the sizes are the bounding boxes of the same GDS files read with KLayout. The sign-off of commit e6cecdc, before the supply straps, gave the same areas, because the straps lie inside each block's box. The 0.69 um unit is the one with which the assembled block first failed DRC and LVS (`doc/design_review.rst`, case 16), kept as it was found. The 2.85 um variant is larger than the area row's limit of r2r_dac8, which holds for r2r_dac8 alone. The rows of r2r_dac8_w0p35 and r2r_dac8_w5p73, the kit's narrowest and widest res_high_po units (`doc/design_review.rst`, case 22), come from `signoff run signoff/r2r_dac8.toml --only drc,lvs,pex` on the tree that became their commit, which printed 31506 and 1.2347e+05 um2, and from KLayout's bounding boxes of the same GDS files. The 5.73 um unit is 400 um long rather than the 1,005 um that the length rule gives, so its unit is near 23 kohm: it is there for its drawing, not for its figures.

The remaining kit sizes were drawn once outside CI, on a copy of the same tree with a scratch variant table and a scratch sign-off configuration that were not committed: res_xhigh_po at 0.35 x 7.73, 0.69 x 18, 2.85 x 79.21 and 5.73 x 160.85 um, and res_high_po at 0.69 x 120 and 5.73 x 1,005 um, each as an 8-bit block with its lengths from the length rule. `signoff run --only drc,lvs` passed all six in both checks (drc 6 of 6, lvs 12 of 12). With the variants above, every width that the kit offers for both poly resistors has been drawn clean; only the variants in the table are held to that in CI.

## What each variant is held to

No row of the specification applies to a variant, so each is held to its drawn checks only.

| Check | Where it runs | Result |
|---|---|---|
| DRC, Magic and the kit's KLayout deck | the sign-off | every variant clean |
| LVS against the generator's own netlist | the sign-off | every variant matches |
| extraction | the sign-off | every variant extracted |
| layout check (ring, end dummies, ring joins, legs apart) | `make check-variants` in `.ci/run` | every variant passes |
| VREF/3 on the generated netlist, 0.01 % | `make check-variants` in `.ci/run` | every variant passes but r2r_dac8_xhigh, a listed miss |

The res_xhigh_po variant misses the VREF/3 check. The kit's model of res_xhigh_po changes the body's resistance with the voltage across it and with the substrate voltage. At VREF = 3.3 V the units of the ladder sit at different voltages, so in ngspice node A(i) lies 0.06 to 0.07 % above VREF/3 against the check's 0.01 %. The numpy solve, which leaves that coefficient out, agrees within 1e-6 %, so the netlist is right and the miss belongs to the device. It is one more reason why the sizing rejects res_xhigh_po (`doc/sizing.md`). The miss is listed in the variant table with its reason, and `make check-variants` fails if it starts to pass.

## Adding a variant

Add a `[[variant]]` row to `lusgen/variants.toml` whose name begins with r2r_dacN for its bit count, and a `[[cell]]` entry with its ports in `signoff/r2r_dac8.toml`, beside its name in the library's cell list. The faults build only `make layout`, so their copies never draw the variants.
