* pfbamp stand-in whose NBIAS settles with tau = 4.6755 ns after PD falls, drawing 1 uA when off
*
* ON = 1 - V(PD) / V(VDD) runs from 0 to 1 over PD's 1 ns edge, centred on
* the bench's 100 ns. NCAS = 1.146 V * ON, and NBIAS = 0.8127 V * RC, where
* RC follows ON through 4.6755 kohm and 1 pF. The replica carries 90 % of its
* ON current at NBIAS = 0.801423 V (pd_replica_sweep.sp), 0.986124 of
* 0.8127 V, which RC reaches tau * ln(1 / 0.013876) = 20.00 ns after a step
* (20.01 ns after the 1 ns edge). The bench's samples come at most 0.2 ns
* apart, and here its replica current alternates by about +-1.8 % from
* step to step (trapezoidal ringing, see pd_delay.sp) while the current
* rises 2.1 %/ns, which can only delay the last sample outside the band, by
* up to 0.9 ns. t90_ns = 20.0 to 21.1.
* The operating points see ON = RC = 1 with PD low and ON = 0 with PD high,
* where Ioff = 1 uA * (1 - ON) = 1 uA flows from VDD: ipd_ua = 1.000.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
Bon ON VSS v = 1 - v(pd, vss) / v(vdd, vss)
Rsettle ON RC 4.6755k
Csettle RC VSS 1p
Bnbias NBIAS VSS v = 0.8127 * v(rc, vss)
Bncas NCAS VSS v = 1.146 * v(on, vss)
Boff VDD VSS i = 1u * (1 - v(on, vss))
.ends pfbamp
