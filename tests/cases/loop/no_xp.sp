* flat_t06.sp with the XP side gated by XPA, which is not XP
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1P INP XPA 1.2k
R1N INN XN 1.2k
R2P XPA OUTP 8.8k
R2N XN OUTN 8.8k
RLP VDD OUTP 10k
RLN VDD OUTN 10k
M1 OUTN XPA TAIL VSS nmod w=10u l=1u
M2 OUTN XPA TAIL VSS nmod w=10u l=1u
M3 OUTP XN TAIL VSS nmod w=10u l=1u
M4 OUTP XN TAIL VSS nmod w=10u l=1u
ITAIL TAIL VSS 250u
.ends pfbamp
