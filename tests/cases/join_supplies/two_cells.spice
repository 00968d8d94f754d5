* join_supplies case: two cells with the same piece names
.subckt first A VSS
R1 VSS__a VSS 5000
C1 A VSS__a 1e-15
.ends first
.subckt second A VSS
R1 VSS__a VSS 10
C1 A VSS__a 1e-15
.ends second
