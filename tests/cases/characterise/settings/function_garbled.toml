# A function with an open bracket
cell = "INV"
expect = "Y: function '!\\(A' ends early"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!(A"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
