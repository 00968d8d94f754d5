# A net name with a dash
kind = "block"
name = "net_name_dash"
ports = ["A-1", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A-1"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
