* hierarchy.sp with its tail set by a B source that reads a node of the block, T = 0.6
*
* v(REF) = 0.25 V and I = v(REF) * 1 mA/V = 250 uA, as in hierarchy.sp. The
* node inside v() must be renamed with the block's path when flattened.
.subckt pair DA DB GA GB S B
MA1 DA GA S B nmod w=10u l=1u
MB1 DB GB S B nmod w=10u l=1u
MB2 DB GB S B nmod w=10u l=1u
MA2 DA GA S B nmod w=10u l=1u
.ends pair

.subckt amp IP IN OP ON VDD VSS
R1P IP XP 1.2k
R1N IN XN 1.2k
R2P XP OP 8.8k
R2N XN ON 8.8k
RLP VDD OP 10k
RLN VDD ON 10k
XPAIR ON OP XP XN TAIL VSS pair
VREF REF VSS 0.25
BTAIL TAIL VSS I = v(REF) * 1m
.ends amp

.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
XCORE INP INN OUTP OUTN VDD VSS amp
.ends pfbamp
