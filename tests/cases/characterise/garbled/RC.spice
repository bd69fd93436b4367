* RC test cell with a resistor value that ngspice can't read
.subckt RC A Y VDD VSS
R1 A Y tenk
.ends RC
