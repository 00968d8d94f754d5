# A device name with a dot
kind = "block"
name = "device_name_dot"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch.1"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
