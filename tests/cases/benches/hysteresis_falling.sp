* Linear pfbamp stand-in with a falling transfer of gain -5
*
* OUTP - OUTN = -5 * VD, so every slope of either sweep is -5 and
* least_gain = -5.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Vcm CM VSS 0.9
Eop OUTP CM INP INN -2.5
Eon OUTN CM INP INN 2.5
.ends pfbamp
