* pfbamp stand-in for char/drive.sp: the block's model in ideal parts
*
* gm 6 mS a side, RL 1 kohm from VDD, R1 500 ohm, R2 3 kohm and an ideal
* tail of 0.3 mA a side. By hand the gate moves 8/3 times as far as INP
* for a differential input, so rin_diff_ohm = 500 / (1 - 8/3) = -300, and
* rout_ohm = 1 / (1/1k + (1 - 6m * 500) / 3.5k) = 2333.33. A common-mode
* change sees R1 + R2 + RL, so rin_cm_ohm = 4500. The outputs rest at
* 1.472667 V, so iin_ua = (1.377 - 1.472667) / 3.5k = -27.3333.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
R1p INP XP 500
R1n INN XN 500
R2p XP OUTP 3k
R2n XN OUTN 3k
RLp VDD OUTP 1k
RLn VDD OUTN 1k
Bp OUTP VSS i = 0.3m - 3m * v(xp, xn)
Bn OUTN VSS i = 0.3m + 3m * v(xp, xn)
.ends pfbamp
