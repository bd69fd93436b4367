* RC test cell, written as its own extraction
.subckt RC A Y VDD VSS
R1 A Y 10k
.ends RC
