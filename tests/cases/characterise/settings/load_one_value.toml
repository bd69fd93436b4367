# One load value
cell = "INV"
expect = "index.load_pf needs a list of at least two values"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.03]
"""
