* A cut of central_five for the vref bench tests, written by hand
.subckt central_five clk d[0] d[1] hit_lo_n hit_hi_n VDD VSS
X0 qn[0] d[0] VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X1 qn[0] d[0] VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X2 VSS vref xgate_low_k VSS sg13_lv_nmos w=0.3u l=0.26u
X3 xreference_s vref VSS VSS sg13_lv_nmos w=0.15u l=0.26u
Cw1 VDD vref 12f
Cw2 VSS vref 16f
Cw3 d[0] vref 0.5f
Cw4 vref d[0] 0.25f
Cw5 qn[0] vref 1.5f
Cw6 clk vref 2f
Cw7 xgate_low_dyn vref 0.1f
Cw8 d[1] qn[0] 0.3f
Cw9 xgate_low_dyn VSS 1f
.ends central_five
