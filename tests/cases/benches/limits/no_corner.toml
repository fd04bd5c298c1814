[[spec]]
name = "pdc"
max = 10
