# Two devices whose names differ only in case
kind = "block"
name = "device_twice_case"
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
name = "SWITCH"
type = "nfet"
d = "B"
g = "EN"
s = "A"
b = "VSS"
w = 0.42
l = 0.15
fingers = 1
