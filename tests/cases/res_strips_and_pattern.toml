# A pattern and strip counts at once
kind = "res_array"
name = "res_strips_and_pattern"
w = 1.41
l = 3.15
pattern = "d A B B A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
strips = 2

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
strips = 2
