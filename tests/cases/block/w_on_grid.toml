# The next finger width on the grid
kind = "block"
name = "w_on_grid"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.425
l = 0.15
fingers = 2
