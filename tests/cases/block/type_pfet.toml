# The same device as a pfet
kind = "block"
name = "type_pfet"
ports = ["A", "B", "EN", "VDD"]

[[device]]
name = "switch"
type = "pfet"
d = "A"
g = "EN"
s = "B"
b = "VDD"
w = 0.42
l = 0.15
fingers = 2
