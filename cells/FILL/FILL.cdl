* FILL schematic

.SUBCKT FILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS FILL
