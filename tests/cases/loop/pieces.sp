* flat_t06.sp with its gate nets cut into RC pieces, T = 0.6
*
* XP keeps its main net and has pieces XP__1 and XP__2, four fingers of
* W/L = 5/1. XN has pieces only, XN__2 and XN__10, so its main net is XN__2.
* The gates draw no DC current, so the 10 ohm pieces leave T at 0.6.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1P INP XP 1.2k
R1N INN XN__10 1.2k
R2P XP OUTP 8.8k
R2N XN__2 OUTN 8.8k
RXP1 XP XP__1 10
RXP2 XP__1 XP__2 10
RXN1 XN__10 XN__2 10
RLP VDD OUTP 10k
RLN VDD OUTN 10k
M1 OUTN XP TAIL VSS nmod w=5u l=1u
M2 OUTN XP__1 TAIL VSS nmod w=5u l=1u
M3 OUTN XP__2 TAIL VSS nmod w=5u l=1u
M4 OUTN XP__2 TAIL VSS nmod w=5u l=1u
M5 OUTP XN__10 TAIL VSS nmod w=10u l=1u
M6 OUTP XN__2 TAIL VSS nmod w=10u l=1u
ITAIL TAIL VSS 250u
CXP XP__2 VSS 10f
.ends pfbamp
