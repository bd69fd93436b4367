# The clock named as a bias pin
cell = "DOM2"
expect = "bias must list inputs of DOM2 other than the clock"
settings = """
kind = "domino"
clock = "CLK"
bias = ["CLK"]
fixture = "xref CLK VDD VSS REF2"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
