* DFF2 schematic

.SUBCKT DFF2 CLK D0 D1 Q0 Q1 QN0 QN1 VDD VSS
*.PININFO CLK:I D0:I D1:I Q0:O Q1:O QN0:O QN1:O VDD:B VSS:B

* Shared clock buffer
MPC1 CKN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNC1 CKN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPC2 CKP CKN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNC2 CKP CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* Bit 0: input inverter and master
MPD0 DB0 D0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MND0 DB0 D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MPT0 DB0 CKP M0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNT0 DB0 CKN M0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPM0 MB0 M0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNM0 MB0 M0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPF0 PF0 MB0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MPG0 M0 CKN PF0 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MNG0 M0 CKP NF0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNF0 NF0 MB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* Bit 0: slave and outputs
MPS0 MB0 CKN S0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MNS0 MB0 CKP S0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MPB0 SB0 S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNB0 SB0 S0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPH0 PH0 SB0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MPK0 S0 CKP PH0 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MNK0 S0 CKN NH0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNH0 NH0 SB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MPQN0 QN0 S0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MNQN0 QN0 S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ0 Q0 SB0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MNQ0 Q0 SB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* Bit 1: input inverter and master
MPD1 DB1 D1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MND1 DB1 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MPT1 DB1 CKP M1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNT1 DB1 CKN M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPM1 MB1 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNM1 MB1 M1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPF1 PF1 MB1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MPG1 M1 CKN PF1 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MNG1 M1 CKP NF1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNF1 NF1 MB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* Bit 1: slave and outputs
MPS1 MB1 CKN S1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MNS1 MB1 CKP S1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MPB1 SB1 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNB1 SB1 S1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPH1 PH1 SB1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MPK1 S1 CKP PH1 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
MNK1 S1 CKN NH1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MNH1 NH1 SB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MPQN1 QN1 S1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MNQN1 QN1 S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ1 Q1 SB1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MNQ1 Q1 SB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ENDS DFF2
