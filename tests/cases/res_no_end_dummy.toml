# No dummy at the left end
kind = "res_array"
name = "res_no_end_dummy"
w = 1.41
l = 3.15
pattern = "A B B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
