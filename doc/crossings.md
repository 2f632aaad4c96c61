# Crossings of the specification's ranges

The binding rows of r2r_dac8 hold at every corner, temperature and supply of the grid. The points below are the crossings where the process, the temperature, the supply and the passive corner pull the figures apart most. They show where each figure of the linearity and settling benches stands, away from the corner where it is worst.

The block is not laid out yet, so every figure here is measured on the schematic netlist that xschem writes from `xschem/r2r_dac8.sch`, with the cells' SPICE netlists from `lusgen.build`. The figures come from one run of `signoff run signoff/r2r_dac8.toml --only spec -v` outside CI, on the tree of commit 96a3f12 with the sign-off's bench entries added (the change that follows that commit), read from `build/signoff/r2r_dac8/spec/values.csv`. The crossings are points of the sign-off's own grid, so the same run also holds every other point.

| Point | DNL (LSB) | INL (LSB) | Best-line INL (LSB) | VREF current (uA) | Settling (us) |
|---|---|---|---|---|---|
| tt, 27 C, 3.0 V (reference) | 0.0030 | 0.0053 | 0.0027 | 52.1 | 0.736 |
| slow and cold: ss, -40 C, 3.0 V | 0.0036 | 0.0065 | 0.0034 | 47.6 | 0.813 |
| slow and cold: ss, -40 C, 3.6 V | 0.0022 | 0.0033 | 0.0019 | 57.3 | 0.813 |
| fast and hot at low supply: ff, 125 C, 3.0 V | 0.0016 | 0.0026 | 0.0015 | 57.0 | 0.666 |
| slow transistors, low R: ss_rlow, -40 C, 3.0 V | 0.0049 | 0.0087 | 0.0045 | 63.4 | 0.601 |
| slow transistors, low R: ss_rlow, -40 C, 3.6 V | 0.0031 | 0.0045 | 0.0025 | 76.2 | 0.601 |
| fast transistors, high R: ff_rhigh, 125 C, 3.0 V | 0.0011 | 0.0019 | 0.0010 | 42.9 | 0.901 |
| fast transistors, high R: ff_rhigh, -40 C, 3.0 V | 0.0029 | 0.0049 | 0.0026 | 47.0 | 0.825 |

Note that ss_rlow pairs slow transistors with low resistors, and ff_rhigh fast transistors with high resistors. The VREF current is largest at ss_rlow, -40 C and 3.6 V (76.2 uA against the limit of 100 uA), where R is smallest. The settling time is longest at ff_rhigh, 125 C and 3.0 V (0.901 us against 2 us), where R and the poly capacitance are largest. The switches add little to either, because the binary scaling cancels their nominal resistance.

The worst point of each row over the whole grid is given below, from the same run.

| Row | Worst on the schematic | Where | Limit |
|---|---|---|---|
| dnl | 0.0063 LSB | fs, 125 C, 3.0 V | 0.5 LSB |
| inl | 0.0124 LSB | sf, 27 C, 3.0 V | 0.5 LSB |
| monotonic | 1.0 (280 of 280 samples) | every corner | 0.95 |
| settling | 0.901 us | ff_rhigh, 125 C, 3.0 V | 2 us |
| vref_current | 76.2 uA | ss_rlow, -40 C, 3.6 V | 100 uA |
| gain_error (stretch) | 0.0066 LSB | fs, 125 C, 3.0 V | 0.5 LSB |
| multiplier_gain_error (stretch) | 0.075 LSB | ss_rlow, -40 C, 3.0 V | 0.5 LSB |
| glitch (stretch) | 10.0 nV*s | ss, 125 C, 3.6 V | no limit |
| inl_bsl (stretch) | 0.0063 LSB | sf, -40 C, 3.0 V | no limit |

These figures are schematic figures. The extracted block adds the wiring of the legs and the reference rails, and the rows are signed off only on it.
