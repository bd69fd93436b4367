# A function for a pin that is no output
cell = "INV"
expect = "functions for \\['Y', 'Z'\\], outputs are \\['Y'\\]"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!A"
Z = "A"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
