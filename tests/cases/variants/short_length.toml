[[variant]]
name = "r2r_dac8_a"
resistor = {width = 0.35, length = 0.49}
