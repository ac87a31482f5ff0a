"""EMRIX cell characteriser for sky130"""
