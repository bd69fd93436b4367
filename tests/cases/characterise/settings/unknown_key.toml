# A misspelt window
cell = "INV"
expect = "unknown keys \\['windows_ns'\\]"
settings = """
kind = "combinational"
windows_ns = 2.0

[functions]
Y = "!A"

[index]
slew_ns = [0.02, 0.15]
load_pf = [0.001, 0.03]
"""
