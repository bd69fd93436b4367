# A function that reads the bias pin
cell = "DOM2"
expect = "names \\['VREF'\\], which are no inputs"
settings = """
kind = "domino"
clock = "CLK"
bias = ["VREF"]
fixture = "xref VREF VDD VSS REF2"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & VREF)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
