* join_supplies case: a cell cut off before .ends
.subckt cell A VSS
R1 VSS__a VSS 5000
