* CCDOR8 schematic

.SUBCKT CCDOR8 A0 A1 A2 A3 A4 A5 A6 A7 CLK VREF Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I VREF:I Y:O VDD:B VSS:B

* First stage: diode footer, pull-up legs, pre-charge and evaluate
M1 A A VDD VDD sg13_lv_pmos w=0.25u l=0.13u ng=1 m=1
MP0 E A0 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP1 E A1 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP2 E A2 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP3 E A3 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP4 E A4 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP5 E A5 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP6 E A6 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP7 E A7 A VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPRE A CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MEVAL E CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* Second stage: mirror, pre-discharge and keeper
M2 DYN A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MDIS DYN CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MK1 DYN DYNB K VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MK2 K VREF VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1

* Output chain
MPI1 DYNB DYN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MNI1 DYNB DYN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MPI2 YB DYNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNI2 YB DYNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MPI3 Y YB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNI3 Y YB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* Local clock inverter
MPC CLKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNC CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ENDS CCDOR8
