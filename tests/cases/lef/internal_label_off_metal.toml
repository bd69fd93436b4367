# A label of an internal net that lies on no metal
cell = "CASE_LOOSE"
width = 1.92
expect = "is on no Metal1"
cdl = """
.SUBCKT CASE_LOOSE A VDD VSS
*.PININFO A:I VDD:B VSS:B
MP N A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.095, 1.995, 0.385, 2.205]

[[label]]
layer = "Metal1"
text = "A"
at = [0.24, 2.1]

[[label]]
layer = "Metal1"
text = "N"
at = [1.0, 3.5]
