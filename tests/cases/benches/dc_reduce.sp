* pfbamp of gain 6 over amp_open of gain 15
*
* h_dc = 6 and a_dc = 15, so gain_enh_db = 20 * log10(6 / 15) = -7.9588 dB.
* The bias_cgm stand-in holds NBIAS and NCAS at pfbamp's levels at tt
* (pd_replica_sweep.sp).
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Vnb NBIAS VSS 0.78415
Vnc NCAS VSS 1.10834
.ends bias_cgm

.subckt amp_open INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
Bop OUTP VSS v = 0.9 + 7.5 * v(nbias, vss) / 0.78415 * v(inp, inn)
Bon OUTN VSS v = 0.9 - 7.5 * v(nbias, vss) / 0.78415 * v(inp, inn)
.ends amp_open

.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 0.9 + 3.0 * v(inp, inn)
Bon OUTN VSS v = 0.9 - 3.0 * v(inp, inn)
.ends pfbamp
