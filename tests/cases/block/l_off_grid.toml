# A gate length 1 nm off the grid
kind = "block"
name = "l_off_grid"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.151
fingers = 2
