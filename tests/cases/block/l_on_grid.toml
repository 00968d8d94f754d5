# The next gate length on the grid
kind = "block"
name = "l_on_grid"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.155
fingers = 2
