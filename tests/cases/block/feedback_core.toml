# Amplifier core with R1 and R2 from a feedback file
kind = "block"
name = "feedback_core"
ports = ["INP", "INN", "OUTP", "OUTN", "FP", "FN", "NBIAS", "NCAS", "PD", "VDD", "VSS"]

# input pair, 20 fingers a device
[[prim]]
kind = "pair_abba"
name = "feedback_core_pair"
w = 6.0
l = 0.25
fingers = 20
rows = 5
pattern = "D A B B A D"

# RL, R1 and R2: strips of one size, pattern made from the counts
[[prim]]
kind = "res_array"
name = "feedback_core_res"
w = 2.85
l = 1.04
feedback = "tests/cases/feedback/good.toml"

[[prim.resistor]]
name = "P"
ends = ["LP1", "LP2"]
connect = "series"
strips = 4

[[prim.resistor]]
name = "N"
ends = ["LN1", "LN2"]
connect = "series"
strips = 4

[[prim.resistor]]
name = "A"
ends = ["R1P1", "R1P2"]
connect = "series"
strips = "r1_strips"

[[prim.resistor]]
name = "B"
ends = ["R1N1", "R1N2"]
connect = "series"
strips = "r1_strips"

[[prim.resistor]]
name = "F"
ends = ["R2P1", "R2P2"]
connect = "series"
strips = "r2_strips"

[[prim.resistor]]
name = "G"
ends = ["R2N1", "R2N2"]
connect = "series"
strips = "r2_strips"

# tail mirror, ratio 10:1
[[prim]]
kind = "mirror_cascode"
name = "feedback_core_tail"
channel = "n"
w = 4.0
l = 0.5
rows = 1
pattern = "D O O O O O R O O O O O D"

[[instance]]
name = "pair"
cell = "feedback_core_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "XP", GB = "XN", S = "TAIL", VSS = "VSS" }

[[instance]]
name = "res"
cell = "feedback_core_res"
pins = { LP1 = "VH", LP2 = "OUTP", LN1 = "VH", LN2 = "OUTN", R1P1 = "INP", R1P2 = "XP", R1N1 = "INN", R1N2 = "XN", R2P1 = "XP", R2P2 = "FP", R2N1 = "XN", R2N2 = "FN", VSS = "VSS" }

[[instance]]
name = "tail"
cell = "feedback_core_tail"
pins = { IN = "NBIAS", OUT = "TAIL", VC = "NCAS", VSS = "VSS" }

# load header, off in power-down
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
