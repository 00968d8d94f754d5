# Amplifier core with positive feedback
kind = "block"
name = "pfb_core"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[prim]]
kind = "pair_abba"
name = "pfb_pair"
w = 5.0
l = 0.15
fingers = 16
rows = 2
pattern = "D A B B A D"

[[prim]]
kind = "res_array"
name = "pfb_feedback"
w = 0.35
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

[[instance]]
name = "feedback"
cell = "pfb_feedback"
pins = { PA = "INP", MA = "XP", PB = "INN", MB = "XN", PC = "XP", MC = "OUTP", PE = "XN", ME = "OUTN", VSS = "VSS" }

[[instance]]
name = "pair"
cell = "pfb_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "XP", GB = "XN", S = "TAIL", VSS = "VSS" }

[[device]]
name = "tail"
type = "nfet"
d = "TAIL"
g = "NBIAS"
s = "VSS"
b = "VSS"
w = 2.0
l = 0.5
fingers = 4

[[device]]
name = "header"
type = "pfet"
d = "VH"
g = "PD"
s = "VDD"
b = "VDD"
w = 5.0
l = 0.15
fingers = 8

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
