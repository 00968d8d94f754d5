# Widest strip
kind = "res_array"
name = "res_w_max"
w = 5.73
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
