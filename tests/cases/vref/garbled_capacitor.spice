* central_five with a coupling capacitor whose value is no number
.subckt central_five clk d[0] d[1] hit_lo_n hit_hi_n VDD VSS
X0 qn[0] d[0] VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Cw1 qn[0] vref one_femto
.ends central_five
