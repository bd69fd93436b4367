# A clock that is no input
cell = "DOM2"
expect = "clock 'CK' is not an input of DOM2"
settings = """
kind = "domino"
clock = "CK"
bias = ["VREF"]
fixture = "xref VREF VDD VSS REF2"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
