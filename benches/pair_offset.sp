pair_offset: gate-voltage offset of pair_nfet5
* both halves diode-connected from 10 uA each, common source and body at ground

vdd vdd 0 {vdd}
ia vdd ga 10u
ib vdd gb 10u
xdut ga ga gb gb 0 0 pair_nfet5

.control
op
let offset_mv = 1000 * (v(ga) - v(gb))
print offset_mv
.endc

.end
