# A flop with garbled bits: bits_missing
cell = "DFF2"
expect = 'a flop needs a \[bits\] table'
settings = """
kind = "flop"
window_ns = 2.0
clock = "CLK"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
constraint_ns = [0.02, 0.15, 0.6]
"""
