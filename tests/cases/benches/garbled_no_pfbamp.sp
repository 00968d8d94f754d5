* Cell file with bias_cgm and amp_open but no pfbamp
*
* Every bench places pfbamp, so ngspice must stop on the unknown subcircuit
* and the bench must print no figure. NBIAS and NCAS sit at pfbamp's levels at
* tt (pd_replica_sweep.sp).
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Vnb NBIAS VSS 0.78415
Vnc NCAS VSS 1.10834
.ends bias_cgm

.subckt amp_open INP INN OUTP OUTN NBIAS NCAS PD VDD VSS
Bop OUTP VSS v = 0.9 + 3 * v(inp, inn)
Bon OUTN VSS v = 0.9 - 3 * v(inp, inn)
.ends amp_open
