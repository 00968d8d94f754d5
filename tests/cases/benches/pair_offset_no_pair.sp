* Cell file with a mirror but no pair_abba
*
* The bench places pair_abba, so ngspice must stop on the unknown
* subcircuit and the bench must print no dvgs_mv.
.subckt mirror_cascode IN OUT VC VSS
Bo OUT VSS i = 1m * v(in, vss)
.ends mirror_cascode
