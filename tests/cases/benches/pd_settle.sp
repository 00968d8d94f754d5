* pfbamp stand-in whose NBIAS settles with tau = 4.6296 ns after PD falls, drawing 1 uA when off
*
* ON = 1 - V(PD) / V(VDD) runs from 0 to 1 over PD's 1 ns edge, centred on
* the bench's 100 ns. NCAS = 1.10834 V * ON, and NBIAS = 0.78415 V * RC, where
* RC follows ON through 4.6296 kohm and 1 pF. The two levels are pfbamp's
* NCAS and NBIAS at tt (pd_replica_sweep.sp). The replica carries 90 % of its
* ON current at NBIAS = 0.773721 V (pd_replica_sweep.sp), 0.986700 of
* 0.78415 V, which RC reaches tau * ln(1 / 0.013300) = 20.00 ns after a step
* (20.01 ns after the 1 ns edge), so tau = 20 ns / ln(1 / 0.013300). The
* bench's samples come at most 0.2 ns apart while the current rises
* 2.1 %/ns there (9.35 % of the ON current per 1 mV of NBIAS, from the
* sweep's 89 and 91 % levels). The window also leaves the 0.9 ns that
* +-1.8 % of step-to-step ringing would cost (trapezoidal integration, see
* pd_delay.sp); under the bench's Gear method the samples around the
* crossing show none. t90_ns = 20.0 to 21.1.
* The operating points see ON = RC = 1 with PD low and ON = 0 with PD high,
* where Ioff = 1 uA * (1 - ON) = 1 uA flows from VDD: ipd_ua = 1.000.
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
Csettle RC VSS 1p
Bnbias NBIAS VSS v = 0.78415 * v(rc, vss)
Bncas NCAS VSS v = 1.10834 * v(on, vss)
Boff VDD VSS i = 1u * (1 - v(on, vss))
.ends pfbamp
