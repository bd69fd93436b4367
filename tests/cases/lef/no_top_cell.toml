# A GDS file with no cell at all
cell = "CASE_EMPTY"
empty = true
expect = "0 top cells"
cdl = """
.SUBCKT CASE_EMPTY VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""
