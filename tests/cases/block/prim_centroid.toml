# The same primitive in ABBA order
kind = "block"
name = "prim_centroid"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "prim_centroid_pair"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"

[[instance]]
name = "pair"
cell = "prim_centroid_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }
