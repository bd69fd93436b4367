# A label beside its wire
cell = "CASE_LOOSE"
width = 1.92
expect = "is on no Metal1"
cdl = """
.SUBCKT CASE_LOOSE A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.995, 0.385, 2.205]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 2.5]
