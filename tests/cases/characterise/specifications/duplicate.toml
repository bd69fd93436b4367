# Two corners under one name with different supplies
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.32
temp = 25
