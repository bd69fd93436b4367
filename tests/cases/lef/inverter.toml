# Two pins on track crossings and one floating wire
cell = "CASE_INV"
width = 1.92
cdl = """
.SUBCKT CASE_INV A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.995, 0.385, 2.205]

[[shape]]
layer = "Metal1"
box = [1.095, 0.4, 1.305, 4.6]

[[shape]]
layer = "Metal1"
box = [0.5, 3.0, 0.8, 3.3]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 2.1]

[[label]]
layer = "Metal1"
text = "Y"
at = [1.2, 3.0]
