* Stub capacitor corner library
.LIB cap_typ
.ENDL cap_typ
