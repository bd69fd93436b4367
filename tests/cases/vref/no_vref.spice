* central_five with its bias net under another name
.subckt central_five clk d[0] d[1] hit_lo_n hit_hi_n VDD VSS
X0 qn[0] d[0] VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X1 qn[0] d[0] VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X2 VSS bias xgate_low_k VSS sg13_lv_nmos w=0.3u l=0.26u
Cw1 qn[0] bias 1.5f
.ends central_five
