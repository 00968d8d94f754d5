* Linear pfbamp stand-in of gain 15 with no capacitance
*
* OUTP - OUTN = 15 * VD with no state, so both sweeps give the same output
* at every VD: hyst_mv = 0 and least_gain = 15.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Eop OUTP CM INP INN 7.5
Eon OUTN CM INP INN -7.5
.ends pfbamp
