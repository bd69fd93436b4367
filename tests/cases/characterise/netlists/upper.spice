* INV, written in upper case
.SUBCKT INV A Y VDD VSS
M0 Y A VSS VSS sg13_lv_nmos W=0.74U L=0.13U
M1 Y A VDD VDD sg13_lv_pmos W=1.12U L=0.13U
.ENDS INV
