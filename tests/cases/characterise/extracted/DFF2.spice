* DFF2, the schematic with every device as a subcircuit instance, in the form that signoff extract writes

.subckt DFF2 CLK D0 D1 Q0 Q1 QN0 QN1 VDD VSS

* Shared clock buffer
XMPC1 CKN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNC1 CKN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPC2 CKP CKN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMNC2 CKP CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* Bit 0: input inverter and master
XMPD0 DB0 D0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMND0 DB0 D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPT0 DB0 CKP M0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNT0 DB0 CKN M0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPM0 MB0 M0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNM0 MB0 M0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPF0 PF0 MB0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMPG0 M0 CKN PF0 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMNG0 M0 CKP NF0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNF0 NF0 MB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* Bit 0: slave and outputs
XMPS0 MB0 CKN S0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMNS0 MB0 CKP S0 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPB0 SB0 S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNB0 SB0 S0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPH0 PH0 SB0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMPK0 S0 CKP PH0 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMNK0 S0 CKN NH0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNH0 NH0 SB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPQN0 QN0 S0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMNQN0 QN0 S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPQ0 Q0 SB0 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMNQ0 Q0 SB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* Bit 1: input inverter and master
XMPD1 DB1 D1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMND1 DB1 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPT1 DB1 CKP M1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNT1 DB1 CKN M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPM1 MB1 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNM1 MB1 M1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPF1 PF1 MB1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMPG1 M1 CKN PF1 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMNG1 M1 CKP NF1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNF1 NF1 MB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* Bit 1: slave and outputs
XMPS1 MB1 CKN S1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMNS1 MB1 CKP S1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMPB1 SB1 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNB1 SB1 S1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPH1 PH1 SB1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMPK1 S1 CKP PH1 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMNK1 S1 CKN NH1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNH1 NH1 SB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPQN1 QN1 S1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMNQN1 QN1 S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPQ1 Q1 SB1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMNQ1 Q1 SB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends DFF2
