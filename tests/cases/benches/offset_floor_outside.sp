* pfbamp stand-in whose outputs never come closer than 1.05 mV
*
* OUTP - OUTN = 2 mV + 0.95 mV * tanh(VD / 1 mV), which is never below
* 1.05 mV. The servo drives VD to -10.5 V and the outputs still differ by
* 1.05 mV, past the bench's 1 mV, so the bench must exit non-zero with no
* vos_mv.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 0.9 + 1m + 0.475m * tanh(v(inp, inn) / 1m)
Bon OUTN VSS v = 0.9 - 1m - 0.475m * tanh(v(inp, inn) / 1m)
.ends pfbamp
