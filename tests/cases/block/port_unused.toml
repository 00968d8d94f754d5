# A port that nothing inside uses
kind = "block"
name = "port_unused"
ports = ["A", "B", "EN", "VSS", "SPARE"]

[[device]]
name = "switch"
type = "nfet"
d = "A"
g = "EN"
s = "B"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
