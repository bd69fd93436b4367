# A signal pin drawn and labelled on Metal2
cell = "CASE_M2"
width = 1.92
expect = "found on Metal2"
cdl = """
.SUBCKT CASE_M2 A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal2"
box = [0.095, 1.995, 0.385, 2.205]

[[label]]
layer = "Metal2"
text = "A"
at = [0.24, 2.1]
