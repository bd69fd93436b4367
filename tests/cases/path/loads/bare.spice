* A netlist with no capacitor
.subckt central_five VDD VSS
X1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends central_five
