* HALF, extracted by Magic
.subckt HALF A Y VDD GND
X0 Y A GND GND sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
.ends HALF
