* Linear pfbamp stand-in with an input offset of -2 mV
*
* OUTP - OUTN = A * (INP - INN - Vos) with A = 100 and Vos = -2 mV. The
* bench's servo sets VD = -1e4 * (OUTP - OUTN), so
* VD = Vos * 1e4 * A / (1 + 1e4 * A) = -2 mV * (1 - 1e-6), and vos_mv = -2.000.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 0.9 + 50 * (v(inp, inn) - (-2m))
Bon OUTN VSS v = 0.9 - 50 * (v(inp, inn) - (-2m))
.ends pfbamp
