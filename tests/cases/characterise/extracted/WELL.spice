* WELL, extracted by Magic
.subckt WELL VDD VSS
Cw0 VDD VSS 4.5e-18
.ends WELL
