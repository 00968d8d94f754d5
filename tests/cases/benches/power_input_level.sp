* pfbamp stand-in that draws 1 mA per volt of INP from VDD
*
* Iload = V(INP) / 1 kohm. At 1.98 V the power bench's input level is
* 1.377 V with cm_scale = 0, so idd_ma = 1.377, and 1.377 * 1.98 / 1.8 =
* 1.5147 V with cm_scale = 1, so idd_ma = 1.5147.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bload VDD VSS i = v(inp, vss) / 1k
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
.ends pfbamp
