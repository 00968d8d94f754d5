# A device of type nmos
kind = "block"
name = "type_nmos"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nmos"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
