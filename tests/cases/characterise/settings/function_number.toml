# A function given as a number
cell = "INV"
expect = "the function of Y must be a string"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = 0

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
