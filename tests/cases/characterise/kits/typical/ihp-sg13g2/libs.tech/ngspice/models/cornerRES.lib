* Stub resistor corner library
.LIB res_typ
.ENDL res_typ
