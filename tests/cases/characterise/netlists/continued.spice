* WIDE, extracted by Magic, which breaks port lists longer than 80 characters
.subckt WIDE A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20
+ A21 Y VDD VSS
Cw0 A0 VSS 8.37e-17
.ends WIDE
