# A settle window of zero
cell = "INV"
expect = "window_ns must be a positive number"
settings = """
kind = "combinational"
window_ns = 0

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
