* pd_stays_off.sp with a transient that ngspice aborts 50 ns after PD falls
*
* NBIAS is on in the operating point and stays at 0 V in the transient, as
* in pd_stays_off.sp. A B source takes the square root of (150 ns - t) * 1e9,
* which has no value after 150 ns, so ngspice stops the transient there
* ("Timestep too small", "tran simulation(s) aborted"). The tail current has
* not settled and the run did not reach its end, so the bench must exit
* non-zero or print no t90_ns; a figure below the row's 100 ns would pass a
* bias that never settles.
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
Bstop STOP VSS v = sqrt((150n - time) * 1e9)
Rstop STOP VSS 1k
.ends pfbamp
