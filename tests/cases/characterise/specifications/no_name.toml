# A corner without its name
[[corner]]
process = "tt"
vdd = 1.2
temp = 25
