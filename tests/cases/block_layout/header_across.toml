# Header drain on OUTP, above the array: its run down crosses XP's
kind = "block"
name = "header_across"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[prim]]
kind = "pair_abba"
name = "lay_pair_across"
w = 2.0
l = 0.15
fingers = 8
rows = 2
pattern = "D A B B A D"

[[prim]]
kind = "res_array"
name = "lay_res_across"
w = 0.69
l = 1.0
pattern = "d A B C E E C B A d"

[[prim.resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[prim.resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "series"

[[prim.resistor]]
name = "C"
ends = ["PC", "MC"]
connect = "series"

[[prim.resistor]]
name = "E"
ends = ["PE", "ME"]
connect = "series"

[[prim]]
kind = "mirror_cascode"
name = "lay_tail_across"
channel = "n"
w = 1.0
l = 0.5
rows = 1
pattern = "D O R O D"

[[instance]]
name = "res"
cell = "lay_res_across"
pins = { PA = "INP", MA = "XP", PB = "INN", MB = "XN", PC = "XP", MC = "OUTP", PE = "XN", ME = "OUTN", VSS = "VSS" }

[[instance]]
name = "pair"
cell = "lay_pair_across"
pins = { DA = "OUTN", DB = "OUTP", GA = "XP", GB = "XN", S = "TAIL", VSS = "VSS" }

[[instance]]
name = "tail"
cell = "lay_tail_across"
pins = { IN = "NBIAS", OUT = "TAIL", VC = "NBIAS", VSS = "VSS" }

[[device]]
name = "header"
type = "pfet"
d = "OUTP"
g = "PD"
s = "VDD"
b = "VDD"
w = 1.0
l = 0.15
fingers = 2

[layout]
tiers = [["header"], ["res"], ["pair"], ["tail"]]
mirror = [["XP", "XN"]]
