# A finger width 1 nm off the grid
kind = "block"
name = "w_off_grid"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.421
l = 0.15
fingers = 2
