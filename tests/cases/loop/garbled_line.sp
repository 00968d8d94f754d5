* flat_t06.sp with a line that is neither an element nor a dot-card
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1P INP XP 1.2k
R1N INN XN 1.2k
R2P XP OUTP 8.8k
R2N XN OUTN 8.8k
RLP VDD OUTP 10k
RLN VDD OUTN 10k
M1 OUTN XP TAIL VSS nmod w=10u l=1u
M2 OUTN XP TAIL VSS nmod w=10u l=1u
M3 OUTP XN TAIL VSS nmod w=10u l=1u
M4 OUTP XN TAIL VSS nmod w=10u l=1u
== cut here ==
ITAIL TAIL VSS 250u
.ends pfbamp
