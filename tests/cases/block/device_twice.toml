# Two devices with one name
kind = "block"
name = "device_twice"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 1

[[device]]
name = "switch"
type = "nfet"
d = "B"
g = "EN"
s = "A"
b = "VSS"
w = 0.42
l = 0.15
fingers = 1
