* WELL schematic

.SUBCKT WELL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS WELL
