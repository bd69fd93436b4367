* HALF schematic, with a ground port that is not named VSS

.SUBCKT HALF A Y VDD GND
*.PININFO A:I Y:O VDD:B GND:B
MN Y A GND GND sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS HALF
