# A gate length one grid step under the minimum
kind = "block"
name = "l_under"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.145
fingers = 2
