# Resistors A and A1, whose strip names must not meet
kind = "res_array"
name = "res_digit_names"
w = 0.35
l = 1.0
pattern = "d A1 A A A A A A A A A A A A1 d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "parallel"

[[resistor]]
name = "A1"
ends = ["PA1", "MA1"]
connect = "series"
