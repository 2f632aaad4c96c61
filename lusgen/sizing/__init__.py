"""Hand sizing of the R-2R ladder DAC"""
