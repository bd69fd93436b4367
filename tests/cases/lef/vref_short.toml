# A bias pin that stops short of the cell's right edge
cell = "CASE_VREF_SHORT"
width = 1.92
expect = "VREF does not run along its reserved Metal3 track"
cdl = """
.SUBCKT CASE_VREF_SHORT VREF VDD VSS
*.PININFO VREF:O VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal3"
box = [0.0, 2.37, 1.5, 2.67]

[[label]]
layer = "Metal3"
text = "VREF"
at = [0.7, 2.52]
