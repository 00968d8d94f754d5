# A net named 0, which ngspice reads as its ground
kind = "block"
name = "net_zero"
ports = ["A", "0", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "0"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
