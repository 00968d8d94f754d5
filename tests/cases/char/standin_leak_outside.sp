* Stand-in core with 1.1 Gohm from each gate to VSS
*
* A 1 mV step moves the current into INP by 0.909 pA, just under abstol,
* so r_in_ohm is the bound 1e9 ohm.
.subckt amp_core INP INN OUTP OUTN FP FN NBIAS NCAS PD VDD VSS
* kit pair on nodes of its own, read for its operating point only
Xpair DA DB XP XN S VSS amp_pair
Vda DA VSS 1.3
Vdb DB VSS 1.3
Vs S VSS 0.5
* gm 5 mS a device, RL 1 kohm with ro 10 kohm, R1 500 ohm
R1p INP XP 500
R1n INN XN 500
Ba OUTN VSS i = 0.4m + 2.5m * v(xp, xn)
Bb OUTP VSS i = 0.4m - 2.5m * v(xp, xn)
RLp VDD OUTP 1k
RLn VDD OUTN 1k
Rop OUTP VSS 10k
Ron OUTN VSS 10k
Rleakp XP VSS 1.1g
Rleakn XN VSS 1.1g
.ends amp_core

.subckt amp_open INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
Xcore INP INN OUTP OUTN R2P_OPEN R2N_OPEN NBIAS NCAS PD VDD VSS amp_core
.ends amp_open
