* INV_X4 schematic

.SUBCKT INV_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=2 m=1
MP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=2 m=1
.ENDS INV_X4
