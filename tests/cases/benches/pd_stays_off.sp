* pfbamp stand-in whose NBIAS is on in the operating point but stays off after PD falls
*
* NBIAS = 0.78415 V * RC, where RC follows ON = 1 - V(PD) / V(VDD) through
* 4.6296 kohm and 1 F. The operating point with PD low sees RC = ON = 1 and
* NBIAS = 0.78415 V (pfbamp's at tt, pd_replica_sweep.sp), but in the
* transient RC charges with tau = 4.6 ks and NBIAS stays at 0 V. The tail
* current never enters the band, and the bench prints the run's length
* after the edge: t90_ns = 500 - 100 = 400.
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
Rsettle ON RC 4.6296k
Csettle RC VSS 1
Bnbias NBIAS VSS v = 0.78415 * v(rc, vss)
Bncas NCAS VSS v = 1.10834 * v(on, vss)
.ends pfbamp
