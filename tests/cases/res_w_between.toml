# Width between two widths the kit allows
kind = "res_array"
name = "res_w_between"
w = 1.415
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
