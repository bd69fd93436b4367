# The smallest settings the limits allow: two index values each and a short window
cell = "INV"
settings = """
kind = "combinational"
window_ns = 0.001

[functions]
Y = "!A"

[index]
slew_ns = [0.001, 0.0011]
load_pf = [0.0001, 0.00011]
"""
