# A constraint grid on a combinational cell
cell = "INV"
expect = 'index.constraint_ns only suits a flop'
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
constraint_ns = [0.02, 0.15, 0.6]
"""
