# Bits on a combinational cell
cell = "INV"
expect = 'bits only suit a flop'
settings = """
kind = "combinational"
window_ns = 2.0

[bits]
A = ["Y", "Y"]

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
