* REF2, a test netlist in the form that signoff extract writes
.subckt REF2 VREF VDD VSS
X0 VREF VREF VSS VSS sg13_lv_nmos w=0.15u l=0.26u pre_layout=0
X1 VREF VSS VDD VDD sg13_lv_pmos w=0.15u l=1u pre_layout=0
.ends REF2
