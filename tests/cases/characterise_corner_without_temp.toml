[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
