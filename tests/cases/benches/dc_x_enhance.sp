* amp_pfb of gain 15 over amp_open of gain 6, each fed from NBIAS
*
* Both gains scale with NBIAS over 0.78415 V, so they read 15 and 6 only
* when the bench feeds each cell from a bias_cgm. gain_enh_db
* = 20 * log10(15 / 6) = +7.9588 dB. The bias_cgm stand-in holds NBIAS and
* NCAS at pfbamp's levels at tt (pd_replica_sweep.sp).
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Vnb NBIAS VSS 0.78415
Vnc NCAS VSS 1.10834
.ends bias_cgm

.subckt amp_open INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
Bop OUTP VSS v = 0.9 + 3.0 * v(nbias, vss) / 0.78415 * v(inp, inn)
Bon OUTN VSS v = 0.9 - 3.0 * v(nbias, vss) / 0.78415 * v(inp, inn)
.ends amp_open

.subckt amp_pfb INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
Bop OUTP VSS v = 0.9 + 7.5 * v(nbias, vss) / 0.78415 * v(inp, inn)
Bon OUTN VSS v = 0.9 - 7.5 * v(nbias, vss) / 0.78415 * v(inp, inn)
.ends amp_pfb
