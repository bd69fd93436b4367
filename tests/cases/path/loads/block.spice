* Two inverters in a ring with lumped wiring
.subckt central_five VDD VSS
X1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 a VSS 3f
C2 a b 1f
C3 xu1_inside a 0.5f
C4 b VSS 2f
.ends central_five
