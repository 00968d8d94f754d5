# Resistor with a key that res_array does not know
kind = "res_array"
name = "res_unknown_resistor_key"
w = 1.41
l = 3.15
pattern = "d A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
m = 2
