* pfbamp stand-in for char/drive.sp: standin_drive.sp with gm 0
*
* Without gain every resistance is that of the strips: rin_diff_ohm and
* rin_cm_ohm are R1 + R2 + RL = 4500, and rout_ohm is 1 kohm in parallel
* with 3.5 kohm, 777.778. iin_ua is -27.3333 as in standin_drive.sp.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1p INP XP 500
R1n INN XN 500
R2p XP OUTP 3k
R2n XN OUTN 3k
RLp VDD OUTP 1k
RLn VDD OUTN 1k
Ip OUTP VSS 0.3m
In OUTN VSS 0.3m
.ends pfbamp
