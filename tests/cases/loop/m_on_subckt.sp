* hierarchy.sp with m=2 on the pair instance in place of a second pair
.subckt pair DA DB GA GB S B
MA1 DA GA S B nmod w=10u l=1u
MB1 DB GB S B nmod w=10u l=1u
.ends pair
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1P INP XP 1.2k
R1N INN XN 1.2k
R2P XP OUTP 8.8k
R2N XN OUTN 8.8k
RLP VDD OUTP 10k
RLN VDD OUTN 10k
XPAIR OUTN OUTP XP XN TAIL VSS pair m=2
ITAIL TAIL VSS 250u
.ends pfbamp
