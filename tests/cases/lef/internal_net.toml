# A labelled internal net and a bias pin on the reserved Metal3 track
cell = "CASE_BIASED"
width = 1.92
cdl = """
.SUBCKT CASE_BIASED A VREF Y VDD VSS
*.PININFO A:I VREF:I Y:O VDD:B VSS:B
MP N A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN Y N K VSS sg13_lv_nmos w=0.3u l=0.13u
MK K VREF VSS VSS sg13_lv_nmos w=0.3u l=0.26u
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.995, 0.385, 2.205]

[[shape]]
layer = "Metal1"
box = [1.095, 0.4, 1.305, 2.3]

[[shape]]
layer = "Metal1"
box = [0.5, 3.0, 0.8, 4.0]

[[shape]]
layer = "Metal3"
box = [0.0, 2.37, 1.92, 2.67]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 2.1]

[[label]]
layer = "Metal1"
text = "Y"
at = [1.2, 1.0]

[[label]]
layer = "Metal1"
text = "N"
at = [0.65, 3.5]

[[label]]
layer = "Metal3"
text = "VREF"
at = [0.96, 2.52]
