# Outline one grid step wider than four sites
cell = "CASE_WIDE"
width = 1.925
expect = "not a whole number"
cdl = """
.SUBCKT CASE_WIDE VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""
