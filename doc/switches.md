# Switch cells of r2r_dac8

Each bit of the ladder drives its 2R leg through a pair of thick-oxide transmission gates, one to VREFH and one to VREFL, and a break-before-make driver turns D into the four gate signals. The cell sw_bit*i* holds bit *i*'s driver at the left and its pair at the right. The termination leg has the cell sw_term, one always-on gate to VREFL whose gates NL and PL the level above ties to VDD and VSS.

| Port | Direction | Notes |
|---|---|---|
| D | input | 3.3 V CMOS level, high connects LEG to VREFH |
| VREFH, VREFL | input | the references, anywhere from VSS to VDD |
| LEG | output | the end of the bit's 2R leg |
| VDD, VSS | supply | VSS taps the substrate, VDD the n-wells |

## The switch pair

Each device of bit *i* has exactly 2^*i* unit widths, so that the binary scaling cancels the nominal switch resistance. The unit gate is an nfet of 0.5 um and a pfet of the width that the sizing chooses to balance r_H and r_L over the corners. A device is drawn as the fewest fingers no wider than the finger cap, which keeps the poly delay along one finger under 10 ps. `doc/sizing.md` gives the unit, the cap with its hand calculation, and the finger table.

The pair is two rows. The NMOS row sits in a p-tap ring on VSS, with NH at the left and NL at the right, and the PMOS row sits above it in an n-well with an n-tap ring on VDD, PH over NH and PL over NL. Source strips go to the reference rail beside the diffusion and drain strips to the LEG rail beyond it, both on metal 2. VREFH meets on a metal 3 strap at the left, and VREFL and LEG on metal 3 straps at the right. The gates leave at the left edge on metal 2.

## The driver

The driver is a row of 18 devices: an input inverter, two NOR gates with their output inverters, and two feedback inverters, so that the gate to VREFL is off before the gate to VREFH comes on and the other way round. Its output nfets grow with the switch's nfet gate width above a fixed base, and its logic nfets with the output above a base of their own. The bases stand for the driver's own wiring, which loads every bit alike. The pfets are 2.5 times the output nfets and 5 times the logic nfets.

The four coefficients were chosen by trial. Each trial rebuilt the driver and switch cells, extracted them with `signoff extract` and ran the timing check (`python -m lusgen.checks.switch_timing`) on them at tt, ss and ff. The mid-scale skew is the largest difference between the MSB's LEG transition and that of a lower bit switching the other way, from code 127 to 128 and back. Trials 1 and 2 were run on an earlier finger table (unit pfet 1.5 um, cap 13 um) in scratch folders, and the others on the sizing of this repository.

| Trial | Output nfet (um) | Logic nfet (um) | Skew at tt | at ss | at ff |
|---|---|---|---|---|---|
| 1 | 0.25 per um of switch nfet, at least 0.5 | a quarter of the output, at least 0.42 | 601 ps | 952 ps | 411 ps |
| 2 | 0.125 per um, at least 0.5 | the same | 540 ps | 880 ps | 371 ps |
| 3 | 0.41 + 0.0677 per um, at least 0.5 | the same | 156 ps | 244 ps | 179 ps |
| 4 | 0.41 + 0.0677 per um | 0.3 + 0.25 of the output | 89 ps | 112 ps | 136 ps |
| 5 | 0.45 + 0.066 per um | 0.3 + 0.25 of the output | 100 ps | 76 ps | 161 ps |
| 6 | 0.41 + 0.0677 per um | 0.35 + 0.3 of the output | 71 ps | 139 ps | 111 ps |
| 7 | 0.47 + 0.07 per um | 0.3 + 0.25 of the output | 73 ps | 74 ps | 149 ps |
| 8 (chosen) | 0.45 + 0.07 per um | 0.35 + 0.3 of the output | 54 ps | 93 ps | 109 ps |
| 9 | 0.43 + 0.07 per um | 0.4 + 0.3 of the output | 57 ps | 137 ps | 88 ps |

Trial 8 has the smallest skew at tt and the smallest worst skew over the three corners. The remaining skew comes mostly from the driver's topology. The falling edge of D passes one more inverter than the rising edge. At tt the LEG of bits 6 and 7 falls 39 and 57 ps later than it rises, while that of bit 0 falls 76 ps earlier, and the mid-scale transitions pair the MSB's edge with the other bits' opposite edge.

## Results on the extracted cells

The figures below come from the CI run of commit d21077e (`doc/ci.md`). The areas are the sign-off's CELL.area_um2 figures, and the timing is the output of `make check-switch-timing`.

| Cell | Area | Extracted transistors |
|---|---|---|
| sw_bit0 | 827 um2 | 22 |
| sw_bit1 | 934 um2 | 22 |
| sw_bit2 | 1,149 um2 | 22 |
| sw_bit3 | 1,579 um2 | 22 |
| sw_bit4 | 1,845 um2 | 24 |
| sw_bit5 | 1,951 um2 | 30 |
| sw_bit6 | 2,165 um2 | 42 |
| sw_bit7 | 2,961 um2 | 60 |
| sw_term | 171 um2 | 2 |
| all | 13,582 um2 | 246 |

| Figure | tt, 3.3 V, 27 C | ss, 3.0 V, 125 C | ff, 3.6 V, -40 C |
|---|---|---|---|
| mid-scale skew | 54.1 ps | 93.0 ps | 108.6 ps |
| D to LEG delay of sw_bit7, rising and falling | 1.278 and 1.335 ns | 1.804 and 1.845 ns | 0.954 and 1.028 ns |
| smallest break-before-make gap of sw_bit7 | 242.5 ps | 344.2 ps | 173.3 ps |
| largest through-current of sw_bit7 | 1.8 nA | 62.5 nA | 0.07 nA |

The timing check fails when a gap is not positive at any point or when the mid-scale skew at tt is past its 100 ps target. Note that the skew at ss and ff is printed but gates nothing, and that the driver rule is set for the extracted cells. On the schematic netlists, which carry no wiring, the MSB's driver is about three times slower than bit 0's, and that pytest case stands as an expected miss.
