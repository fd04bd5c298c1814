[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
voltage = 1.2
