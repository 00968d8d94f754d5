# A dummy inside the row
kind = "res_array"
name = "res_dummy_inside"
w = 1.41
l = 3.15
pattern = "d A B d B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
