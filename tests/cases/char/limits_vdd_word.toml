[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = "high"
temp = 25
