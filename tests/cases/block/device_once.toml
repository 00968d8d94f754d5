# Two devices with their own names
kind = "block"
name = "device_once"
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
name = "switch2"
type = "nfet"
d = "B"
g = "EN"
s = "A"
b = "VSS"
w = 0.42
l = 0.15
fingers = 1
