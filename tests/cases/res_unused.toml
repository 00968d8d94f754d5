# Resistor B has no strip
kind = "res_array"
name = "res_unused"
w = 1.41
l = 3.15
pattern = "d A A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
