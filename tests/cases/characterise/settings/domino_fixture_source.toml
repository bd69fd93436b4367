# A fixture line that is no subcircuit instance
cell = "DOM2"
expect = "is no subcircuit instance"
settings = """
kind = "domino"
clock = "CLK"
bias = ["VREF"]
fixture = "vref VREF VSS 0.1"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
