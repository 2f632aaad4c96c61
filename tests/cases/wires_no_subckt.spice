* A ladder netlist with no r2r_dac8 in it, input of the wires tests
.subckt r2r_ladder8 P0 PT OUT VSS
Xu0 p0__u a0 VSS sky130_fd_pr__res_high_po_1p41 l=245
Rw0 p0 p0__u 10
.ends r2r_ladder8
