# Nets OUTP and outp, which SPICE reads as one
kind = "block"
name = "net_case"
ports = ["OUTP", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "OUTP"
g = "EN"
s = "outp"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
