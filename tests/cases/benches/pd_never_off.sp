* pfbamp stand-in whose bias ignores PD
*
* NBIAS = 0.78415 V and NCAS = 1.10834 V (pfbamp's levels at tt,
* pd_replica_sweep.sp) whatever PD does, so the replica carries its ON
* current at the start of the transient, with PD high. The bench has no
* edge to time and must refuse the run instead of printing a t90 from
* before the edge.
* PG and NG of bias_cgm, which the bench's ON nodesets name
.subckt bias_nodes VSS
Rpg PG VSS 1g
Rng NG VSS 1g
.ends bias_nodes
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Xbias VSS bias_nodes
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
Vnbias NBIAS VSS 0.78415
Vncas NCAS VSS 1.10834
Rpd PD VSS 1meg
.ends pfbamp
