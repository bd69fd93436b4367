* GARBLEDREF, a test netlist whose subcircuit line is missing
X0 VREF VREF VSS VSS sg13_lv_nmos w=0.15u l=0.26u
.ends GARBLEDREF
