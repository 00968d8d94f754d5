# A primitive of the block named apart from that one
kind = "block"
name = "prim_beside_file_prim"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

[[prim]]
kind = "pair_abba"
name = "pair_abba_row3"
w = 0.42
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"

[[instance]]
name = "pair"
cell = "pair_abba_row3"
pins = { DA = "OUTN", DB = "OUTP", GA = "INP", GB = "INN", S = "TAIL", VSS = "VSS" }
