# DOM2 characterisation
kind = "domino"
window_ns = 2.0
clock = "CLK"
bias = ["VREF"]
fixture = "xref VREF VDD VSS REF2"

[functions]
Y = "!CLK | (A0 & A1)"

[index]
slew_ns = [0.02, 0.15, 1.0]
load_pf = [0.001, 0.03, 0.3]
