* Linear pfbamp stand-in of gain 15 with a bump on the way down
*
* From the turn at 10 us, 20 mV * 4 d (1 - d) is added to OUTP - OUTN, where
* d = (t - 10 us) / 10 us. The sweeps differ by 0 at both ends and most at
* d = 0.5, VD = 0 (k = 50), after smaller differences: hyst_mv = 20.0.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Bop OUTP CM v = 7.5 * v(inp, inn) + 40m * (time > 10u ? (time - 10u) / 10u * (20u - time) / 10u : 0)
Bon OUTN CM v = -7.5 * v(inp, inn) - 40m * (time > 10u ? (time - 10u) / 10u * (20u - time) / 10u : 0)
.ends pfbamp
