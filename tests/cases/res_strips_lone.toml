# A lone series resistor of eleven strips, its odd strip in the middle slot
kind = "res_array"
name = "res_strips_lone"
w = 1.41
l = 3.15

[[resistor]]
name = "R"
ends = ["PR", "MR"]
connect = "series"
strips = 11
