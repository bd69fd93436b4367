# A clock on a combinational cell
cell = "DOM2"
expect = "clock only suits a domino cell or a flop"
settings = """
kind = "combinational"
clock = "CLK"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
