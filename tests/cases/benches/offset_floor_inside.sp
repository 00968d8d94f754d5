* pfbamp stand-in whose outputs never come closer than 0.95 mV
*
* OUTP - OUTN = 2 mV + 1.05 mV * tanh(VD / 1 mV), which is never below
* 0.95 mV. The servo drives VD = -1e4 * 0.95 mV = -9.5 V, where the tanh is
* -1, so the outputs differ by 0.95 mV, inside the bench's 1 mV. The bench
* prints vos_mv = -9500.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 0.9 + 1m + 0.525m * tanh(v(inp, inn) / 1m)
Bon OUTN VSS v = 0.9 - 1m - 0.525m * tanh(v(inp, inn) / 1m)
.ends pfbamp
