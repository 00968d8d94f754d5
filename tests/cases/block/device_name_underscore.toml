# The same device name with an underscore
kind = "block"
name = "device_name_underscore"
ports = ["A", "B", "EN", "VSS"]

[[device]]
name = "switch_1"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
