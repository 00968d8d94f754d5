# Pair with its input resistors, loads and header
kind = "block"
name = "stage"
ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "PD", "VDD", "VSS"]

[[prim]]
kind = "pair_abba"
name = "stage_pair"
w = 1.0
l = 0.15
fingers = 4
rows = 1
pattern = "D A B B A D"

[[prim]]
kind = "res_array"
name = "stage_r1"
w = 0.35
l = 1.0
pattern = "d A B B A d"

[[prim.resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[prim.resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"

[[instance]]
name = "r1"
cell = "stage_r1"
pins = { VSS = "VSS", MB = "XN", PB = "INN", MA = "XP", PA = "INP" }

[[instance]]
name = "pair"
cell = "stage_pair"
pins = { VSS = "VSS", S = "TAIL", GB = "XN", GA = "XP", DB = "OUTP", DA = "OUTN" }

[[device]]
name = "header"
type = "pfet"
d = "VH"
g = "PD"
s = "VDD"
b = "VDD"
w = 1.0
l = 0.15
fingers = 2

[[device]]
name = "load_p"
type = "pfet"
d = "OUTP"
g = "VSS"
s = "VH"
b = "VDD"
w = 0.42
l = 1.0
fingers = 1

[[device]]
name = "load_n"
type = "pfet"
d = "OUTN"
g = "VSS"
s = "VH"
b = "VDD"
w = 0.42
l = 1.0
fingers = 1
