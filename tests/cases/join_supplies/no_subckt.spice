* join_supplies case: no cell at all
R1 VSS__a VSS 5000
