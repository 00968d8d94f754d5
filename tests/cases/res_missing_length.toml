# Description without its length
kind = "res_array"
name = "res_missing_length"
w = 1.41
pattern = "d A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
