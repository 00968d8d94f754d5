# Connection that is neither series nor parallel
kind = "res_array"
name = "res_bad_connect"
w = 1.41
l = 3.15
pattern = "d A d"

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "star"
