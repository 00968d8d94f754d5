# Series A of two strips and series B of six, pattern made from the counts
kind = "res_array"
name = "res_strips_unequal"
w = 1.41
l = 3.15

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 2

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"
strips = 6
