# A function that names its own output
cell = "INV"
expect = "function of Y names \\['Y'\\], which are no inputs"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!(A & Y)"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
