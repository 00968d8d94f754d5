* pfbamp stand-in whose NBIAS steps to its ON value 20 ns after PD falls
*
* ON = 1 - V(PD) / V(VDD) runs from 0 to 1 over PD's 1 ns edge, centred on
* the bench's 100 ns. NCAS = 1.146 V * ON. ON charges RC through 28.854 kohm
* and 1 pF, tau = 20 ns / ln 2, so RC passes 0.5 at tau * ln 2 = 20.00 ns
* after the edge (the 1 ns edge moves this by less than 0.01 ns). NBIAS =
* 0.8127 V * ON * (1 + tanh((RC - 0.5) / 1 mV)) / 2. RC rises at 17 mV/ns,
* so NBIAS reaches 0.801423 V, 90 % of the replica's ON current
* (pd_replica_sweep.sp), 0.12 ns after the crossing. The bench's samples come
* at most 0.2 ns apart, and the replica, with ideal buffers on its gates and
* a source on its drain, settles physically within picoseconds:
* t90_ns = 20.0 to 20.4.
* The bench reads about 110 ns. Its replica current alternates by about
* +-10 % of the ON value from one time step to the next for some 90 ns after
* the step (trapezoidal ringing of the charge on the replica's drain, which
* the source Vrd holds), so it stays outside the band long after NBIAS has
* settled. With .option method=gear the same deck reads 20.26 ns.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
Bon ON VSS v = 1 - v(pd, vss) / v(vdd, vss)
Rdelay ON RC 28.854k
Cdelay RC VSS 1p
Bnbias NBIAS VSS v = 0.8127 * v(on, vss) * (1 + tanh((v(rc, vss) - 0.5) / 1m)) / 2
Bncas NCAS VSS v = 1.146 * v(on, vss)
.ends pfbamp
