* Linear pair_abba stand-in whose GB settles 10 mV below VDD
*
* gm = 6 mS for both devices, VT = 0.5 V for A and 1.737833 V for B. At
* 313 uA, V(GA) = 0.552167 V and V(GB) = 1.790000 V, just below 1.8 V, so the
* bench must read dvgs_mv = -1237.833.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) - 0.5)
Bb DB S i = 6m * (v(gb, s) - 1.737833)
.ends pair_abba
