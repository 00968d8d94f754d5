* pfbamp stand-in without an operating point
*
* OUTP draws the square root of V(VDD) - 2 V, which has no value at 1.8 V.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1p INP XP 500
R1n INN XN 500
R2p XP OUTP 3k
R2n XN OUTN 3k
RLp VDD OUTP 1k
RLn VDD OUTN 1k
Ip OUTP VSS 0.3m
In OUTN VSS 0.3m
Bbad OUTP VSS i = 1m * sqrt(v(vdd, vss) - 2)
.ends pfbamp
