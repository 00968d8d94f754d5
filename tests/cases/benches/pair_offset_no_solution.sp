* pair_abba stand-in with no operating point
*
* Device A adds the square root of V(S) - 1 V, which has no value with S on
* VSS, so the operating point cannot start and the bench must exit non-zero
* with no dvgs_mv.
.subckt pair_abba DA DB GA GB S VSS
Ba DA S i = 6m * (v(ga, s) - 0.5) + sqrt(v(s, vss) - 1)
Bb DB S i = 6m * (v(gb, s) - 0.5)
.ends pair_abba
