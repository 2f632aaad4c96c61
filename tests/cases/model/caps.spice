* capacitance of one leg of a made-up r2r_dac8, written for the model parameter tests
.subckt r2r_dac8 D0 D1 D2 D3 D4 D5 D6 D7 VREFH VREFL OUT VDD VSS
C1 xladder_a0 VSS 10f
C2 p0 VSS 20f
C3 mid0 xladder_a0 4f
.ends
