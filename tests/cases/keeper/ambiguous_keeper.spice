* CCDOR8 with a second nMOS from DYN to K on another gate, extracted-like
* CCDOR8, extracted by Magic
.subckt CCDOR8 A0 A1 A2 A3 A4 A5 A6 A7 CLK VREF Y VDD VSS
X0 A A VDD VDD sg13_lv_pmos ad=0.085p pd=1.18u as=0.085p ps=1.18u w=0.25u l=0.13u pre_layout=0
X1 E A0 A VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.0285p ps=0.53u w=0.15u l=0.13u pre_layout=0
X2 A A1 E VDD sg13_lv_pmos ad=0.0285p pd=0.53u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X3 E A2 A VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.0285p ps=0.53u w=0.15u l=0.13u pre_layout=0
X4 A A3 E VDD sg13_lv_pmos ad=0.0285p pd=0.53u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X5 E A4 A VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.0285p ps=0.53u w=0.15u l=0.13u pre_layout=0
X6 A A5 E VDD sg13_lv_pmos ad=0.0285p pd=0.53u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X7 E A6 A VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.0285p ps=0.53u w=0.15u l=0.13u pre_layout=0
X8 A A7 E VDD sg13_lv_pmos ad=0.0285p pd=0.53u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X9 VDD CLK A VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X10 E CLK VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X11 DYN A VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X12 VDD A DYN VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
X13 DYN CLKB VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X14 K DYNB DYN VSS sg13_lv_nmos ad=0.0285p pd=0.53u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X25 DYN YB K VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X15 K VREF VSS VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.26u pre_layout=0
X16 DYNB DYN VDD VDD sg13_lv_pmos ad=0.076p pd=1.18u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X17 VDD DYN DYNB VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.076p ps=1.18u w=0.4u l=0.13u pre_layout=0
X18 DYNB DYN VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X19 YB DYNB VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X20 YB DYNB VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
X21 Y YB VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X22 Y YB VSS VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X23 CLKB CLK VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X24 CLKB CLK VSS VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=0.13u pre_layout=0
Cw0 A VDD 2.1e-16
Cw1 A E 9.4e-17
Cw2 A DYN 5.2e-17
Cw3 DYN VSS 1.8e-16
Cw4 DYN DYNB 6.1e-17
Cw5 DYNB VSS 1.1e-16
Cw6 K VSS 4.4e-17
Cw7 VREF VSS 3.3e-16
Cw8 Y VSS 1.5e-16
Cw9 CLK CLKB 7.7e-17
.ends CCDOR8
