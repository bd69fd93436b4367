# A stray second top cell
cell = "CASE_TWO"
width = 0.48
extra_top = "STRAY"
expect = "2 top cells"
cdl = """
.SUBCKT CASE_TWO VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
"""
