* join_supplies case: one cell with supply and signal pieces
.subckt cell OUT IN VDD VSS
R1 VSS__a VSS 1000
R2 VSS VSS__b 2.5e9
R3 VSS__b VSS__c 999.999
R4 OUT__1 OUT 5e6
R5 VDD__w VDD 950
C1 VSS__a VSS 1e-15
C2 OUT__1 VSS__b 2e-15
X1 OUT__1 IN VSS__a VSS__c sky130_fd_pr__nfet_01v8 ad=0.84 w=6 l=0.25
.ends cell
