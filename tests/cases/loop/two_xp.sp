* Two blocks with their own XP and XN, so the pair's gates are ambiguous
.subckt half IP IN OP ON VDD VSS
R1P IP XP 1.2k
R1N IN XN 1.2k
R2P XP OP 8.8k
R2N XN ON 8.8k
RLP VDD OP 20k
RLN VDD ON 20k
M1 ON XP TAIL VSS nmod w=10u l=1u
M2 OP XN TAIL VSS nmod w=10u l=1u
ITAIL TAIL VSS 125u
.ends half
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
X1 INP INN OUTP OUTN VDD VSS half
X2 INP INN OUTP OUTN VDD VSS half
.ends pfbamp
