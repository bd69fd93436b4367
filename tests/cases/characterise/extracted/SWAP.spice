* SWAP, extracted by Magic, with A and Y in the other order than the schematic
.subckt SWAP Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
.ends SWAP
