* wires_hand.spice with the rail values of bits 0 and 1 swapped, input of the wires tests
.subckt r2r_dac8 D0 D1 VREFH VREFL OUT VDD VSS

* ladder units, P1 with two of them
Xu0 p0__u a0 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu1 p1__ua a0 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu2 p1__ub a1 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu3 pt__u a0 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu4 a0 OUT__u0 VSS sky130_fd_pr__res_high_po_1p41 l=245
Xu5 a1 OUT__u1 VSS sky130_fd_pr__res_high_po_1p41 l=245

* switches, bit 1 with two fingers on VREFH
Xn0h p0__t0 g0h VREFH__b0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Xn0l VREFL__b0 g0l p0__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Xn1h p1__t0 g1h VREFH__b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Xp1h VREFH__b1 g1p p1__t2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
Xn1l p1__t1 g1l VREFL__b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Xnt pt__t0 VDD VREFL__bt VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* P0 is 10 + 20 || 20 = 20 ohm
Rw0 p0__u p0__n 10
Rw1 p0__n p0__t0 20
Rw2 p0__n p0__t1 20

* P1 is 30 + 45 = 75 ohm from p1__ua and 50 + 45 = 95 ohm from p1__ub
Rw3 p1__ua p1__n 30
Rw4 p1__ub p1__n 50
Rw5 p1__n p1__t0 90
Rw6 p1__n p1__m 45
Rw7 p1__m p1__t1 90
Rw8 p1__m p1__t2 90
Rw9 p1__t0 p1__t2 1000

* PT is 15 ohm
Rw10 pt__u pt__t0 15

* OUT is 5 + 8 = 13 ohm to Xu4 and 5 + 12 = 17 ohm to Xu5
Rw11 OUT OUT__n 5
Rw12 OUT__n OUT__u0 8
Rw13 OUT__n OUT__u1 12

* VREFH is 4 + 10 = 14 ohm to bit 0 and 4 + 6 = 10 ohm to bit 1
Rw14 VREFH VREFH__n 4
Rw15 VREFH__n VREFH__b0 10
Rw16 VREFH__n VREFH__b1 6

* VREFL is 2 + 9 = 11 ohm to bit 0, 2 + 7 = 9 ohm to bit 1 and 2 + 3 = 5 ohm to the termination
Rw17 VREFL VREFL__n 2
Rw18 VREFL__n VREFL__b0 9
Rw19 VREFL__n VREFL__b1 7
Rw20 VREFL__n VREFL__bt 3

* ties that would change the figures if they were taken as wire
Rtie0 OUT OUT__u1 1m
Rlabel0 p0__u p0__t0 1
Rfloat0 p1__n 0 1e15
Cw0 p0__n VSS 1e-15
Cw1 VREFH__n VREFL__n 2.5e-16
.ends r2r_dac8
