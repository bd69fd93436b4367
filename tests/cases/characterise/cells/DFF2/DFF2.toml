# DFF2 characterisation, on the schematic
kind = "flop"
window_ns = 4.0
clock = "CLK"

[bits]
D0 = ["Q0", "QN0"]
D1 = ["Q1", "QN1"]

[index]
slew_ns = [0.02, 0.05, 0.15, 0.4, 1.0]
load_pf = [0.001, 0.005, 0.01, 0.03, 0.1]
constraint_ns = [0.02, 0.15, 0.6]
