# A net named GND, which ngspice reads as its ground
kind = "block"
name = "net_gnd"
ports = ["A", "GND", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "GND"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
