# A cell name that begins with a digit
kind = "block"
name = "2switch"
ports = ["A", "B", "EN", "VSS"]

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
