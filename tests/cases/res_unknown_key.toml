# Description with a key that res_array does not know
kind = "res_array"
name = "res_unknown_key"
w = 1.41
l = 3.15
pattern = "d A d"
m = 2

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

