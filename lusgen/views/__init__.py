"""Schematic views of the design"""
