# A fixture that leaves the bias pin open
cell = "DOM2"
expect = "does not reach bias pins \\['VREF'\\]"
settings = """
kind = "domino"
clock = "CLK"
bias = ["VREF"]
fixture = "xref A0 VDD VSS REF2"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
