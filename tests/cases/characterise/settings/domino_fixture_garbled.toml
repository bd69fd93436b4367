# A fixture cell whose extracted netlist has no subcircuit line
cell = "DOM2"
expect = "GARBLEDREF.spice has no .subckt GARBLEDREF"
settings = """
kind = "domino"
clock = "CLK"
bias = ["VREF"]
fixture = "xref VREF VDD VSS GARBLEDREF"
window_ns = 2.0

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
"""
