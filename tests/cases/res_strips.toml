# Series A and parallel B of two strips each, pattern made from the counts
kind = "res_array"
name = "res_strips"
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
connect = "parallel"
strips = 2
