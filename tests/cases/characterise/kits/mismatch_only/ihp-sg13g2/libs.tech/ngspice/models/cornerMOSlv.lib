* Stub MOS corner library with the mismatch section only
.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch
