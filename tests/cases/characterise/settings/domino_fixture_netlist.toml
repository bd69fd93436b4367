# A fixture cell with no extracted netlist
cell = "DOM2"
expect = "no extracted netlist .*NOREF.spice"
settings = """
kind = "domino"
clock = "CLK"
bias = ["VREF"]
fixture = "xref VREF VDD VSS NOREF"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
