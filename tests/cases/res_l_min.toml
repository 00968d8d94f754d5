# Shortest strip
kind = "res_array"
name = "res_l_min"
w = 1.41
l = 0.51
pattern = "d A B B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
