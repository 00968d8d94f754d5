* pfbamp stand-in of gain 15 whose outputs are ideal sources, with no pole at all
*
* The bench's 50 fF sit on ideal sources, so OUTP - OUTN stays at 15 up to
* 100 GHz and never falls to 15 / sqrt(2). The bench finds no f3db, so it
* must exit non-zero or print no gbw_ghz.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Eop OUTP VSS INP INN 7.5
Eon OUTN VSS INP INN -7.5
.ends pfbamp
