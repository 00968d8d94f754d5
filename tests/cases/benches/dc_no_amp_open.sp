* dc_enhance.sp without amp_open
*
* The dc bench places amp_open beside pfbamp, so ngspice must stop on the
* unknown subcircuit and the bench must print no gain_enh_db.
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Vnb NBIAS VSS 0.78415
Vnc NCAS VSS 1.10834
.ends bias_cgm

.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Bop OUTP VSS v = 0.9 + 7.5 * v(inp, inn)
Bon OUTN VSS v = 0.9 - 7.5 * v(inp, inn)
.ends pfbamp
