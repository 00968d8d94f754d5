* pfbamp stand-in whose NBIAS settles at 111 % of the replica's ON current after PD falls
*
* NBIAS = 0.78415 V (pfbamp's at tt) in the operating point with PD low, where
* HOLD = ON = 1, and 0.795099 V in the transient, where HOLD (1 F through
* 4.6296 kohm) stays near 0. pd_replica_sweep.sp finds 0.795099 V as the level
* at which the bench's replica, with NCAS at pfbamp's 1.10834 V, carries 111 %
* of its current at 0.78415 V (an operating-point sweep of NBIAS in 0.1 mV
* steps, interpolated). The current ends outside the band, so t90_ns = 400.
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
Rhold ON HOLD 4.6296k
Chold HOLD VSS 1
Bnbias NBIAS VSS v = v(on, vss) * (0.795099 + (0.78415 - 0.795099) * v(hold, vss))
Bncas NCAS VSS v = 1.10834 * v(on, vss)
.ends pfbamp
