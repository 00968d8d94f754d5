* power_1ma.sp cut off before its .ends
*
* ngspice must stop on the unclosed .subckt and the bench must print no
* figure.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bload VDD VSS i = v(vdd, vss) / 1.8k * (1 - v(pd, vss) / v(vdd, vss))
Eop OUTP VSS INP VSS 1
