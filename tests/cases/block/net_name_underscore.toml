# The same net name with an underscore
kind = "block"
name = "net_name_underscore"
ports = ["A_1", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A_1"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
