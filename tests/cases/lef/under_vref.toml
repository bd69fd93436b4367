# Metal1 and Metal2 that pass under the bias track
cell = "CASE_UNDER"
width = 1.92
cdl = """
.SUBCKT CASE_UNDER VREF VDD VSS
*.PININFO VREF:O VDD:B VSS:B
MN VREF VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.5, 2.0, 0.8, 3.0]

[[shape]]
layer = "Metal2"
box = [1.1, 2.0, 1.3, 3.0]

[[shape]]
layer = "Metal3"
box = [0.0, 2.37, 1.92, 2.67]

[[label]]
layer = "Metal3"
text = "VREF"
at = [0.96, 2.52]
