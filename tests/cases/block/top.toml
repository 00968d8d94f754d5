# Stage with its tail mirror and a bias switch
kind = "block"
name = "top"
ports = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "VC", "PD", "VDD", "VSS"]

[[prim]]
kind = "mirror_cascode"
name = "top_tail"
channel = "n"
w = 1.0
l = 0.5
rows = 1
pattern = "D O R O O R O D"

[[instance]]
name = "tail"
cell = "top_tail"
pins = { VSS = "VSS", VC = "VC", OUT = "TAIL", IN = "IBIAS" }

[[instance]]
name = "core"
cell = "stage"
pins = { VSS = "VSS", VDD = "VDD", PD = "PD", TAIL = "TAIL", OUTN = "OUTN", OUTP = "OUTP", INN = "INN", INP = "INP" }

[[device]]
name = "bias_off"
type = "nfet"
d = "IBIAS"
g = "PD"
s = "VSS"
b = "VSS"
w = 0.5
l = 0.15
fingers = 2
