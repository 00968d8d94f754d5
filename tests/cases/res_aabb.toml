# Strips of A and B on either side of the middle
kind = "res_array"
name = "res_aabb"
w = 1.41
l = 3.15
pattern = "d A A B B d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
