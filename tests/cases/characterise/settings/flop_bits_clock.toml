# A flop with garbled bits: bits_clock
cell = "DFF2"
expect = 'bit CLK is not a data input'
settings = """
kind = "flop"
window_ns = 2.0
clock = "CLK"

[bits]
CLK = ["Q0", "QN0"]
D1 = ["Q1", "QN1"]

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
constraint_ns = [0.02, 0.15, 0.6]
"""
