# A VDD rail one grid step short of the template width
cell = "CASE_RAIL"
width = 0.48
rails = false
expect = "does not cover its rail"
cdl = """
.SUBCKT CASE_RAIL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""

[[shape]]
layer = "Metal1"
box = [0.0, -0.15, 0.48, 0.15]

[[shape]]
layer = "Metal1"
box = [0.0, 4.895, 0.48, 5.19]

[[label]]
layer = "Metal1"
text = "VSS"
at = [0.24, 0.0]

[[label]]
layer = "Metal1"
text = "VDD"
at = [0.24, 5.04]
