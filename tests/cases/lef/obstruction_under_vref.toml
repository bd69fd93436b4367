# Metal1 and Metal2 that run under the VREF stripe stay whole in OBS
cell = "CASE_UNDER_VREF"
width = 1.92
cdl = """
.SUBCKT CASE_UNDER_VREF A VREF Y VDD VSS
*.PININFO A:I VREF:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN Y A K VSS sg13_lv_nmos w=0.3u l=0.13u
MK K VREF VSS VSS sg13_lv_nmos w=0.3u l=0.26u
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.575, 0.385, 1.785]

[[shape]]
layer = "Metal1"
box = [1.095, 0.69, 1.305, 1.2]

[[shape]]
layer = "Metal1"
box = [0.6, 2.0, 0.76, 3.0]

[[shape]]
layer = "Metal2"
box = [1.3, 2.2, 1.5, 2.8]

[[shape]]
layer = "Metal3"
box = [0.0, 2.37, 1.92, 2.67]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 1.68]

[[label]]
layer = "Metal1"
text = "Y"
at = [1.2, 1.0]

[[label]]
layer = "Metal3"
text = "VREF"
at = [0.96, 2.52]
