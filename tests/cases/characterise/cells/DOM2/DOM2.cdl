* DOM2 schematic, a two-input test domino gate

.SUBCKT DOM2 A0 A1 CLK VREF Y VDD VSS
*.PININFO A0:I A1:I CLK:I VREF:I Y:O VDD:B VSS:B
MPRE Y CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MK Y VREF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP0 Y A0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP1 Y A1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ENDS DOM2
