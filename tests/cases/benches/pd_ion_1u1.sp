* pfbamp stand-in whose replica carries 1.1 uA with PD low
*
* NBIAS = 0.545855 V whenever PD is low, where pd_replica_sweep.sp finds the
* bench's replica (NCAS at pfbamp's 1.10834 V) carrying 1.1 uA. That is above
* the bench's 1 uA, so the bench reads it: ion_ua = 1.100.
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
Bnbias NBIAS VSS v = 0.545855 * v(on, vss)
Bncas NCAS VSS v = 1.10834 * v(on, vss)
.ends pfbamp
