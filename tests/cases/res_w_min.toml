# Narrowest strip
kind = "res_array"
name = "res_w_min"
w = 0.35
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
