"""Post scripts of the r2r_dac8 benches"""
