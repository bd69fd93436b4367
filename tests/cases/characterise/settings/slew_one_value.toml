# One slew value
cell = "INV"
expect = "index.slew_ns needs a list of at least two values"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!A"

[index]
slew_ns = [0.02]
load_pf = [0.001, 0.03]
"""
