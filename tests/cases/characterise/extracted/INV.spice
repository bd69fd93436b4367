* INV, extracted by Magic
.subckt INV A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.2812p ps=1.86u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.4256p ps=2.62u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 8.288e-17
Cw1 A VSS 8.37e-17
Cw2 A Y 1.2714e-16
.ends INV
