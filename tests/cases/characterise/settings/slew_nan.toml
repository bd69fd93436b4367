# A slew index that ends in nan
cell = "INV"
expect = "index.slew_ns must be positive and rising"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!A"

[index]
slew_ns = [0.02, nan]
load_pf = [0.001, 0.03]
"""
