* pfbamp stand-in whose NBIAS settles at 91 % of the replica's ON current after PD falls
*
* NBIAS = 0.8127 V in the operating point with PD low, where HOLD = ON = 1,
* and 0.802574 V in the transient, where HOLD (1 F through 4.6755 kohm) stays
* near 0. pd_replica_sweep.sp finds 0.802574 V as the level at which the
* bench's replica, with NCAS at 1.146 V, carries 91 % of its current at 0.8127
* V (an operating-point sweep of NBIAS in 0.1 mV steps, interpolated). The
* current enters the band once ON passes 0.801423 / 0.802574 = 0.9986, at the
* end of PD's 1 ns edge, about 0.5 ns after its middle, and stays there:
* t90_ns is a nanosecond or so (the ringing of pd_settle.sp adds a little),
* far below 1900.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
Bon ON VSS v = 1 - v(pd, vss) / v(vdd, vss)
Rhold ON HOLD 4.6755k
Chold HOLD VSS 1
Bnbias NBIAS VSS v = v(on, vss) * (0.802574 + (0.8127 - 0.802574) * v(hold, vss))
Bncas NCAS VSS v = 1.146 * v(on, vss)
.ends pfbamp
