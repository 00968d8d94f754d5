* amp_small, written by hand for the wiring tests
.subckt amp_small INP OUTP OUTN VSS
X0 xcore_xp__a_1_2t0 INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xcore_xn__a_3_4t0 xcore_xp__a_1_2t1 OUTN__label2xt0 VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
X2 OUTP OUTN VSS sky130_fd_pr__res_high_po_0p35 l=2
Rw0 xcore_xp__a_1_2t0 xcore_xp__a_1_2t1 12.5
.ends amp_small
