# Width just over the widest strip
kind = "res_array"
name = "res_w_over"
w = 5.735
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
