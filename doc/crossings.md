# Crossings of the specification's ranges

The binding rows of r2r_dac8 hold at every corner, temperature and supply of the grid. The points below are the crossings where the process, the temperature, the supply and the passive corner pull the figures apart most. They show where each figure of the linearity and settling benches stands, away from the corner where it is worst.

Every figure here is measured on the extracted block. The sign-off's rows run on the extraction with capacitance only (r2r_dac8), and the resistance view (r2r_dac8_rc) adds the wire resistance of the layout (`doc/layout.md`).

## Extraction with capacitance only

These figures come from the sign-off in the CI run of commit 366a52d, read from `build/signoff/r2r_dac8/spec/values.csv`. The crossings are points of the sign-off's own grid, so the same run holds every other point too.

| Point | DNL (LSB) | INL (LSB) | Best-line INL (LSB) | VREF current (uA) | Settling (us) |
|---|--:|--:|--:|--:|--:|
| tt, 27 C, 3.0 V (reference) | 0.0030 | 0.0053 | 0.0027 | 52.1 | 0.742 |
| slow and cold: ss, -40 C, 3.0 V | 0.0036 | 0.0065 | 0.0034 | 47.6 | 0.820 |
| slow and cold: ss, -40 C, 3.6 V | 0.0022 | 0.0033 | 0.0019 | 57.3 | 0.820 |
| fast and hot at low supply: ff, 125 C, 3.0 V | 0.0016 | 0.0026 | 0.0015 | 57.0 | 0.672 |
| slow transistors, low R: ss_rlow, -40 C, 3.0 V | 0.0049 | 0.0087 | 0.0045 | 63.4 | 0.606 |
| slow transistors, low R: ss_rlow, -40 C, 3.6 V | 0.0031 | 0.0045 | 0.0025 | 76.2 | 0.606 |
| fast transistors, high R: ff_rhigh, 125 C, 3.0 V | 0.0011 | 0.0019 | 0.0010 | 42.9 | 0.908 |
| fast transistors, high R: ff_rhigh, -40 C, 3.0 V | 0.0029 | 0.0049 | 0.0026 | 47.0 | 0.832 |

## With the wire resistance

These figures come from one run of the linearity and settling benches on the resistance view at each crossing, outside CI, on the tree of commit 366a52d with only documents changed. The command for each crossing was

```sh
signoff sim signoff/r2r_dac8.toml linearity_rc --corner CORNER --at temp=TEMP --at vdd=VDD
signoff sim signoff/r2r_dac8.toml settling_rc --corner CORNER --at temp=TEMP --at vdd=VDD
```

with both supplies in one call where the table has both (`--at vdd=3.0,3.6`).

| Point | DNL (LSB) | INL (LSB) | Best-line INL (LSB) | VREF current (uA) | Settling (us) |
|---|--:|--:|--:|--:|--:|
| tt, 27 C, 3.0 V (reference) | 0.0105 | 0.0196 | 0.0099 | 52.0 | 0.743 |
| slow and cold: ss, -40 C, 3.0 V | 0.0089 | 0.0191 | 0.0095 | 47.5 | 0.821 |
| slow and cold: ss, -40 C, 3.6 V | 0.0099 | 0.0168 | 0.0085 | 57.1 | 0.821 |
| fast and hot at low supply: ff, 125 C, 3.0 V | 0.0144 | 0.0186 | 0.0099 | 56.8 | 0.673 |
| slow transistors, low R: ss_rlow, -40 C, 3.0 V | 0.0120 | 0.0257 | 0.0129 | 63.2 | 0.607 |
| slow transistors, low R: ss_rlow, -40 C, 3.6 V | 0.0133 | 0.0226 | 0.0115 | 76.0 | 0.606 |
| fast transistors, high R: ff_rhigh, 125 C, 3.0 V | 0.0107 | 0.0138 | 0.0073 | 42.8 | 0.909 |
| fast transistors, high R: ff_rhigh, -40 C, 3.0 V | 0.0090 | 0.0172 | 0.0086 | 46.9 | 0.833 |

With the wire resistance, the largest DNL falls at code 7 at every crossing and the largest INL at codes 201 to 205. The wiring raises both figures 3 to 10 times, and they stay more than 19 times inside the limit of 0.5 LSB. It leaves the VREF current and the settling time within 0.3 % of the other extraction.

Note that ss_rlow pairs slow transistors with low resistors, and ff_rhigh fast transistors with high resistors. The VREF current is largest at ss_rlow, -40 C and 3.6 V, where R is smallest. The settling time is longest at ff_rhigh, 125 C and 3.0 V, where R and the poly capacitance are largest.

## Worst point of each row

From the sign-off in the CI run of commit 366a52d, over the whole grid, on the extraction with capacitance only.

| Row | Worst | Where | Limit | Margin |
|---|--:|---|--:|--:|
| dnl | 0.0063 LSB | sf, -40 C, 3.0 V | 0.5 LSB | 79 times |
| inl | 0.0125 LSB | sf, 27 C, 3.0 V | 0.5 LSB | 40 times |
| monotonic | 1.0 (280 of 280 samples) | every corner | 0.95 | 0.05 |
| settling | 0.908 us | ff_rhigh, 125 C, 3.0 V | 2 us | 1.09 us |
| vref_current | 76.2 uA | ss_rlow, -40 C, 3.6 V | 100 uA | 23.8 uA |
| area | 44,088 um2 | the block's bounding box | 60,000 um2 | 15,912 um2 |
| gain_error (stretch) | 0.0066 LSB | fs, 125 C, 3.0 V | 0.5 LSB | |
| multiplier_gain_error (stretch) | 0.075 LSB | ss_rlow, -40 C, 3.0 V | 0.5 LSB | |
| glitch (stretch) | 9.23 nV*s | ss, 125 C, 3.6 V | no limit | |
| inl_bsl (stretch) | 0.0064 LSB | sf, 27 C, 3.0 V | no limit | |
