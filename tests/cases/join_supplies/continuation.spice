* join_supplies case: a continuation line
.subckt cell A VSS
X1 A A VSS VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
.ends cell
