# Series A and parallel B, common centroid
kind = "res_array"
name = "res_abba"
w = 1.41
l = 3.15
pattern = "d A B B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
