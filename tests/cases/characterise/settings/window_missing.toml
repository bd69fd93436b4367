# No settle window
cell = "INV"
expect = "window_ns must be a positive number"
settings = """
kind = "combinational"

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
