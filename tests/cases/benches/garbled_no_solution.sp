* Cell file whose pfbamp has no operating point
*
* OUTP takes the square root of V(VDD) - 2 V, which has no value at 1.8 V, so
* no analysis of any bench can start. A bench must exit non-zero or print no
* figure. The bias holds the nets NG, SU and PG that the startup bench's .ic
* names, so that ngspice reaches the analyses there too. NBIAS and NCAS sit at
* pfbamp's levels at tt (pd_replica_sweep.sp).
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Vnb NBIAS VSS 0.78415
Vnc NCAS VSS 1.10834
Rng NG VSS 1k
Rsu SU VSS 1k
Rpg PG VDD 1k
.ends bias_cgm

.subckt amp_open INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
Bop OUTP VSS v = 0.9 + 3 * v(inp, inn)
Bon OUTN VSS v = 0.9 - 3 * v(inp, inn)
.ends amp_open

.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Xbias NBIAS NCAS PD VDD VSS bias_cgm
Bop OUTP VSS v = 0.9 + 7.5 * v(inp, inn) + sqrt(v(vdd, vss) - 2)
Bon OUTN VSS v = 0.9 - 7.5 * v(inp, inn)
.ends pfbamp
