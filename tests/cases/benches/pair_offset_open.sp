* pair_abba stand-in whose device B carries no current
*
* Only ngspice's gmin takes the 313 uA into GB, which rises far above VDD.
* The bench must refuse the run and print no dvgs_mv.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) - 0.5)
Rb DB S 1e12
.ends pair_abba
