# A pin direction that is not I, O or B
cell = "CASE_GARBLED"
width = 0.48
expect = "no direction"
cdl = """
.SUBCKT CASE_GARBLED VDD VSS
*.PININFO VDD:X VSS:B
.ENDS
"""
