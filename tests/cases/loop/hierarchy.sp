* flat_t06.sp as cell, block and pair subcircuits, T = 0.6
.subckt pair DA DB GA GB S B
MA1 DA GA S B nmod w=10u l=1u
MB1 DB GB S B nmod w=10u l=1u
MB2 DB GB S B nmod w=10u l=1u
MA2 DA GA S B nmod w=10u l=1u
.ends pair

.SUBCKT amp IP IN OP ON VDD VSS
R1P IP XP 1.2k
R1N IN XN 1.2k
R2P XP OP 8.8k
R2N XN ON 8.8k
RLP VDD OP 10k
RLN VDD ON 10k
XPAIR ON OP XP XN TAIL VSS pair
ITAIL TAIL VSS 250u
.ENDS amp

.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
XCORE INP INN OUTP OUTN VDD VSS amp
.ends pfbamp
.end
