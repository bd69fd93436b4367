# RC test cell characterisation
kind = "combinational"
window_ns = 8.0

[functions]
Y = "A"

[index]
slew_ns = [0.05, 0.2]
load_pf = [0.01, 0.1]
