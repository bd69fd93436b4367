# A corner table that is never closed
[[corner
name = "typ_1p20V_25C"
