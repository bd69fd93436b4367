* REF2 schematic, a test bias cell

.SUBCKT REF2 VREF VDD VSS
*.PININFO VREF:O VDD:B VSS:B
MD VREF VREF VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
MR VREF VSS VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
.ENDS REF2
