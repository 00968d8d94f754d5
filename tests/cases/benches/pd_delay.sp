* pfbamp stand-in whose NBIAS steps to its ON value 20 ns after PD falls
*
* ON = 1 - V(PD) / V(VDD) runs from 0 to 1 over PD's 1 ns edge, centred on
* the bench's 100 ns. NCAS = 1.10834 V * ON. ON charges RC through 28.854 kohm
* and 1 pF, tau = 20 ns / ln 2, so RC passes 0.5 at tau * ln 2 = 20.00 ns
* after the edge (the 1 ns edge moves this by less than 0.01 ns). NBIAS =
* 0.78415 V * ON * (1 + tanh((RC - 0.5) / 1 mV)) / 2. Both levels are
* pfbamp's at tt (pd_replica_sweep.sp). RC rises at 17 mV/ns, so NBIAS
* reaches 0.773721 V, 90 % of the replica's ON current (pd_replica_sweep.sp),
* 0.12 ns after the crossing. The bench's samples come at most 0.2 ns apart,
* so with a replica that follows its gates within picoseconds
* t90_ns = 20.0 to 20.4.
*
* The replica of 5/0.625 um fingers does not follow that fast, and the case
* is a known miss in tests/test_benches.py. NBIAS rises by 0.78 V in about
* 0.15 ns, which lifts the node between the replica's bottom and cascode
* fingers to about 1 V through the bottom fingers' gate-drain capacitance.
* With 0.01 ns time steps the current enters the band 0.23 ns after NBIAS
* does (t90 20.355 ns). At the bench's 0.2 ns steps Gear's method then
* overshoots to 111 % for one sample, and the bench reads 20.65 ns. The
* replica of 4/0.5 um fingers read 20.26 ns here.
*
* Under trapezoidal integration the bench read about 110 ns with that
* earlier replica, because its current alternated by about +-10 % of the ON
* value from one time step to the next for some 90 ns after the step
* (ringing of the charge on the replica's drain, which the source Vrd
* holds). The bench uses Gear's method since.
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
Rdelay ON RC 28.854k
Cdelay RC VSS 1p
Bnbias NBIAS VSS v = 0.78415 * v(on, vss) * (1 + tanh((v(rc, vss) - 0.5) / 1m)) / 2
Bncas NCAS VSS v = 1.10834 * v(on, vss)
.ends pfbamp
