* pfbamp stand-in whose NBIAS is off with PD low
*
* NBIAS = 0 V at all times, so the replica carries only leakage (picoamperes)
* in the ON operating point, below the bench's 1 uA. The bench must exit
* non-zero with no t90_ns. NCAS is pfbamp's level at tt (pd_replica_sweep.sp).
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
Vnbias NBIAS VSS 0
Bncas NCAS VSS v = 1.10834 * v(on, vss)
.ends pfbamp
