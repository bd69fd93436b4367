* DOM2, a test netlist in the form that signoff extract writes
.subckt DOM2 A0 A1 CLK VREF Y VDD VSS
X0 Y CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
X1 Y VREF VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X2 Y A0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
X3 Y A1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
.ends DOM2
