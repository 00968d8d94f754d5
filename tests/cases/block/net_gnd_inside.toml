# A net named GNDA
kind = "block"
name = "net_gnd_inside"
ports = ["A", "GNDA", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "GNDA"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
