# A function that names a pin the cell does not have
cell = "INV"
expect = "function of Y names \\['B'\\], which are no inputs"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!(A & B)"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
