# A primitive of the block without a common centroid
kind = "block"
name = "prim_no_centroid"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "prim_no_centroid_pair"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A A B B D"

[[instance]]
name = "pair"
cell = "prim_no_centroid_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }
