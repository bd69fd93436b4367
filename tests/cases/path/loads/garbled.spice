* A capacitor with no value
.subckt central_five VDD VSS
X1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 a VSS
.ends central_five
