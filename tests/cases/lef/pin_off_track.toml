# A one grid step right of its landing
cell = "CASE_OFF"
width = 1.92
expect = "covers no Via1 landing"
cdl = """
.SUBCKT CASE_OFF A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.1, 1.995, 0.39, 2.205]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 2.1]
