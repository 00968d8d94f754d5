# Length just under the kit's minimum
kind = "res_array"
name = "res_l_under"
w = 1.41
l = 0.505
pattern = "d A B B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
