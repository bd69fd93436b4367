* central_five cut down to a few bus bits, for the renaming tests
.subckt central_five clk d[0] d[1] hit_lo_n hit_hi_n VDD VSS
X0 qn[0] d[0] VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X1 qn[1] d[1] VDD VDD sg13_lv_pmos w=0.9u l=0.13u
C0 qn[0] q[10] 1.5e-16
C1 d[1] VSS 2e-16
C2 clk hit_lo_n 1e-17
.ends central_five
