* Wiring of net a below its cells' own pin nets
.subckt central_five VDD VSS
X1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 a VSS 0.1f
C4 b VSS 2f
.ends central_five
