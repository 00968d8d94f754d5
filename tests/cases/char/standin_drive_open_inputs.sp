* pfbamp stand-in whose inputs connect to nothing
*
* The input current stays 0 over VD, so the deck must refuse rather than
* divide by it.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
RLp VDD OUTP 1k
RLn VDD OUTN 1k
Ip OUTP VSS 0.3m
In OUTN VSS 0.3m
.ends pfbamp
