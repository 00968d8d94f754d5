# A finger width one grid step under the minimum
kind = "block"
name = "w_under"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.415
l = 0.15
fingers = 2
