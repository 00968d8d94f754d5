# A port named like the inner node of a series resistor
kind = "res_array"
name = "res_inner_node"
w = 1.41
l = 3.15
pattern = "d A A d"

[[resistor]]
name = "A"
ends = ["PA", "A_1"]
connect = "series"
