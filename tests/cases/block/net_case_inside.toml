# Nets OUTP and OUTP2
kind = "block"
name = "net_case_inside"
ports = ["OUTP", "EN", "VSS"]

[[device]]
name = "switch"
type = "nfet"
d = "OUTP"
g = "EN"
s = "OUTP2"
b = "VSS"
w = 0.42
l = 0.15
fingers = 2
