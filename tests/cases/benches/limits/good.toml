kind = "analog"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"  # cap left out, so typ

[[spec]]
name = "pdc"
max = 10
