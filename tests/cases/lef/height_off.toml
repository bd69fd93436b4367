# Outline of the kit's row height
cell = "CASE_LOW"
width = 1.92
height = 3.78
expect = "um high"
cdl = """
.SUBCKT CASE_LOW VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""
