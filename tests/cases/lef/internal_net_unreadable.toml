# A schematic line whose nets cannot be read
cell = "CASE_SOURCE"
width = 1.92
expect = "cannot read the nets of V1"
cdl = """
.SUBCKT CASE_SOURCE A VDD VSS
*.PININFO A:I VDD:B VSS:B
V1 A VSS 1.2
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.995, 0.385, 2.205]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 2.1]
