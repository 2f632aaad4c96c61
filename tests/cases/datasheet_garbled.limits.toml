# a limits file whose dnl row lost its closing quote and bracket
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "dnl
figure = "linearity.dnl_max_lsb"
max = 0.5
unit = "LSB"
at = {temp = [-40, 27, 125], vdd = [3.0, 3.6]
