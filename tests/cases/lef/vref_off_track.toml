# A bias pin one track below the reserved one
cell = "CASE_VREF_LOW"
width = 1.92
expect = "VREF does not run along its reserved Metal3 track"
cdl = """
.SUBCKT CASE_VREF_LOW VREF VDD VSS
*.PININFO VREF:O VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal3"
box = [0.0, 1.95, 1.92, 2.25]

[[label]]
layer = "Metal3"
text = "VREF"
at = [0.96, 2.1]
