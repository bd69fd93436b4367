# No function for the output
cell = "INV"
expect = "functions for \\[\\], outputs are \\['Y'\\]"
settings = """
kind = "combinational"
window_ns = 2.0

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
