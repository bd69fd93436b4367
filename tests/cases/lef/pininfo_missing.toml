# A schematic with no pin directions
cell = "CASE_NOINFO"
width = 0.48
expect = "no *.PININFO"
cdl = """
.SUBCKT CASE_NOINFO VDD VSS
.ENDS
"""
