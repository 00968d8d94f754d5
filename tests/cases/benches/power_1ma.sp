* pfbamp stand-in that draws 1.000 mA from VDD while PD is low
*
* Iload = V(VDD) / 1.8 kohm * (1 - V(PD) / V(VDD)). With PD low at 1.8 V,
* Iload = 1.8 / 1800 = 1.000 mA, so idd_ma = 1.000. The outputs are E sources
* and the inputs see no load, so nothing else draws from VDD.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bload VDD VSS i = v(vdd, vss) / 1.8k * (1 - v(pd, vss) / v(vdd, vss))
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
.ends pfbamp
