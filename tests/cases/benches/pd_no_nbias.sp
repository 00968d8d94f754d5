* pfbamp stand-in with its bias nets named BIASN and CASN in place of NBIAS and NCAS
*
* The bench's replica copies v(xdut.nbias) and v(xdut.ncas). With no such
* nodes the copies float, ngspice finds no operating point, and the bench must
* exit non-zero or print no t90_ns. It exits 0 and prints the three names with
* no values. NBIAS and NCAS are pfbamp's levels at tt (pd_replica_sweep.sp).
* PG and NG of bias_cgm, which the bench's ON nodesets name
.subckt bias_nodes VSS
Rpg PG VSS 1g
Rng NG VSS 1g
.ends bias_nodes
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Xbias VSS bias_nodes
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
Bon ON VSS v = 1 - v(pd, vss) / v(vdd, vss)
Bnbias BIASN VSS v = 0.78415 * v(on, vss)
Bncas CASN VSS v = 1.10834 * v(on, vss)
.ends pfbamp
