* Stub MOS corner library
.LIB mos_tt
.ENDL mos_tt
