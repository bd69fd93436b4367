* CCDREF schematic

.SUBCKT CCDREF VREF VDD VSS
*.PININFO VREF:O VDD:B VSS:B

* Replica branch: M1, the pull-up leakage and Meval
M6 R R VDD VDD sg13_lv_pmos w=0.35u l=0.13u ng=1 m=1
M7 F VDD R VDD sg13_lv_pmos w=2.4u l=0.13u ng=4 m=1
M8 F VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* Mirror into the keeper replica
M5 VREF R VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
M4 VREF VDD S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
M3 S VREF VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1

* Hold capacitor
MCD VSS VREF VSS VSS sg13_lv_nmos w=1.4u l=24u ng=1 m=1
.ENDS CCDREF
