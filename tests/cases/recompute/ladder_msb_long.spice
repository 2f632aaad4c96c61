* Ideal 8-bit ladder with the MSB leg 0.40 % long, the design review's case for the recompute tests
.subckt r2r_dac8 D0 D1 D2 D3 D4 D5 D6 D7 VREFH VREFL OUT VDD VSS

* termination, two units from pt to a0
Xut0 pt mt VSS sky130_fd_pr__res_high_po_1p41 l=245
Xut1 mt a0 VSS sky130_fd_pr__res_high_po_1p41 l=245

* legs of two units each, the MSB leg's 0.40 % long
Xu00 p0 m0 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu01 m0 a0 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu10 p1 m1 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu11 m1 a1 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu20 p2 m2 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu21 m2 a2 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu30 p3 m3 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu31 m3 a3 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu40 p4 m4 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu41 m4 a4 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu50 p5 m5 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu51 m5 a5 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu60 p6 m6 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu61 m6 a6 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu70 p7 m7 VSS sky130_fd_pr__res_high_po_1p41 l=245.98
Xu71 m7 OUT VSS sky130_fd_pr__res_high_po_1p41 l=245.98

* rungs
Xr0 a0 a1 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xr1 a1 a2 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xr2 a2 a3 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xr3 a3 a4 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xr4 a4 a5 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xr5 a5 a6 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xr6 a6 OUT VSS sky130_fd_pr__res_high_po_1p41 l=245

* switch fingers, p to VREFH and n to VREFL
Xh0 VREFH g0h p0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl0 p0 g0l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xh1 VREFH g1h p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl1 p1 g1l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xh2 VREFH g2h p2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl2 p2 g2l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xh3 VREFH g3h p3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl3 p3 g3l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xh4 VREFH g4h p4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl4 p4 g4l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xh5 VREFH g5h p5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl5 p5 g5l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xh6 VREFH g6h p6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl6 p6 g6l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xh7 VREFH g7h p7__t VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.24 l=0.5
Xl7 p7__t g7l VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xt pt VDD VREFL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* the MSB fingers' wire, 1 uohm
Rw0 p7 p7__t 1u

* a gate driver and wiring capacitance, which the recompute leaves out
Xd7 g7h D7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.64 l=0.5
C0 OUT VSS 1.5e-15
C1 a3 VSS 8.2e-16
.ends r2r_dac8
