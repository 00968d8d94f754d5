# Garbled description
kind = "res_array"
name = "res_garbled"
w = "wide"
l = 3.15
pattern = "d A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"
