* RC test cell

.SUBCKT RC A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
R1 A Y 10k
.ENDS RC
