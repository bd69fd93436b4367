# A label that names no schematic port
cell = "CASE_STRAY"
width = 1.92
expect = "is neither a port nor a net of the schematic"
cdl = """
.SUBCKT CASE_STRAY VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.995, 0.385, 2.205]

[[label]]
layer = "Metal1"
text = "B"
at = [0.24, 2.1]
