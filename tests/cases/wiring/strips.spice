* chain_small, written by hand for the inner-node tests
.subckt chain_small INP XP VSS
X0 INP a_1__t0 VSS sky130_fd_pr__res_high_po_2p85 l=1.04
X1 a_1__t1 a_2 VSS sky130_fd_pr__res_high_po_2p85 l=1.04
X2 a_2 XP VSS sky130_fd_pr__res_high_po_2p85 l=1.04
X3 INP open VSS sky130_fd_pr__res_high_po_2p85 l=1.04
X4 XP mid VSS sky130_fd_pr__res_high_po_2p85 l=1.04
X5 mid XP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=1.04
X7 body a_1__t1 body sky130_fd_pr__res_high_po_2p85 l=1.04
R0 a_1__t0 a_1__t1 3.5
C0 a_1__t0 VSS 1f
C1 a_1__t1 a_2 0.5f
C2 a_2 XP 2f
C3 XP VSS 4f
C4 INP a_1__t0 0.25f
C5 open VSS 0.125f
C6 mid VSS 8f
C7 body a_2 0.0625f
.ends chain_small
