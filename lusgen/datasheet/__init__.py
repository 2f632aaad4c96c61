"""Datasheet of r2r_dac8"""
