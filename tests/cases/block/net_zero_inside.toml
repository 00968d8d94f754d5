# A net named _0
kind = "block"
name = "net_zero_inside"
ports = ["A", "_0", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "_0"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
