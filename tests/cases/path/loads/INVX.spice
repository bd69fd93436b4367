* Inverter with its own pin wiring
.subckt INVX A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 Y VSS 0.4f
C2 A VSS 0.2f
C3 inside Y 0.5f
.ends INVX
