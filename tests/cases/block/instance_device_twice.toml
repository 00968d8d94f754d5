# An instance and a device with one name
kind = "block"
name = "instance_device_twice"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "instance_device_twice_pair"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"

[[instance]]
name = "pair"
cell = "instance_device_twice_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }

[[device]]
name = "pair"
type = "nfet"
d = "TAIL"
g = "VSS"
s = "VSS"
b = "VSS"
w = 0.42
l = 0.15
fingers = 1
