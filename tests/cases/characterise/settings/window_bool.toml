# A settle window given as a truth value
cell = "INV"
expect = "window_ns must be a positive number"
settings = """
kind = "combinational"
window_ns = true

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
