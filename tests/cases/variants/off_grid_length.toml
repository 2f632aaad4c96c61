[[variant]]
name = "r2r_dac8_a"
resistor = {width = 5.73, length = 400.005}
