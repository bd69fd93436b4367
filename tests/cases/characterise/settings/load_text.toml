# A load index with a word in it
cell = "INV"
expect = "index.load_pf holds a value that is no number"
settings = """
kind = "combinational"
window_ns = 2.0

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15]
load_pf = ["small", 0.03]
"""
