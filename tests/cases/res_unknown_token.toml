# Token C has no [[resistor]]
kind = "res_array"
name = "res_unknown_token"
w = 1.41
l = 3.15
pattern = "d A C C A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
