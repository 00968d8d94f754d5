* Linear pair_abba stand-in whose GA settles 10 mV above VSS
*
* gm = 6 mS for both devices, VT = -0.042167 V for A and 0.5 V for B. At
* 313 uA, V(GA) = 0.010000 V and V(GB) = 0.552167 V, so the bench must read
* dvgs_mv = -542.167.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) + 0.042167)
Bb DB S i = 6m * (v(gb, s) - 0.5)
.ends pair_abba
