# A bias pin with nothing to drive it
cell = "DOM2"
expect = "need a fixture line"
settings = """
kind = "domino"
clock = "CLK"
bias = ["VREF"]
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
