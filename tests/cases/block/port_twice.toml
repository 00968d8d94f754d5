# A port listed twice
kind = "block"
name = "port_twice"
ports = ["A", "B", "EN", "VSS", "A"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
