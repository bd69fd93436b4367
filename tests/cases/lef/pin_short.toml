# A one grid step short of its end cap
cell = "CASE_SHORT"
width = 1.92
expect = "covers no Via1 landing"
cdl = """
.SUBCKT CASE_SHORT A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.995, 0.38, 2.205]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 2.1]
