# Small core that labels a net with no pin
kind = "block"
name = "lay_label_nopin"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[prim]]
kind = "pair_abba"
name = "lay_pair"
w = 2.0
l = 0.15
fingers = 8
rows = 2
pattern = "D A B B A D"

[[prim]]
kind = "res_array"
name = "lay_res"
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
name = "lay_tail"
channel = "n"
w = 1.0
l = 0.5
rows = 1
pattern = "D O R O D"

[[instance]]
name = "res"
cell = "lay_res"
pins = { PA = "INP", MA = "XP", PB = "INN", MB = "XN", PC = "XP", MC = "OUTP", PE = "XN", ME = "OUTN", VSS = "VSS" }

[[instance]]
name = "pair"
cell = "lay_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "XP", GB = "XN", S = "TAIL", VSS = "VSS" }

[[instance]]
name = "tail"
cell = "lay_tail"
pins = { IN = "NBIAS", OUT = "TAIL", VC = "NBIAS", VSS = "VSS" }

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

[layout]
tiers = [["header"], ["res"], ["pair"], ["tail"]]
mirror = [["XP", "XN"]]
labels = ["NOWHERE"]
