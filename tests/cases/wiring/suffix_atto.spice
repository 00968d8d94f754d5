* amp_small, written by hand for the wiring tests
.subckt amp_small INP OUTP OUTN VSS
X0 xcore_xp__a_1_2t0 INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xcore_xn__a_3_4t0 xcore_xp__a_1_2t1 OUTN__label2xt0 VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
X2 OUTP OUTN VSS sky130_fd_pr__res_high_po_0p35 l=2
Rw0 xcore_xp__a_1_2t0 xcore_xp__a_1_2t1 12.5
Cw0 xcore_xp__a_1_2t0 VSS 1e-15
Cw1 xcore_xp__a_1_2t1 VSS__label3xt0 2f
Cw2 xcore_xp__a_1_2t0 xcore_xn__a_3_4t0 0.5f
Cw3 xcore_xn__a_3_4t0 xcore_xp__a_1_2t1 0.25e-15
Cw4 OUTP OUTN__label2xt0 4000a
Cw5 OUTP xcore_xp__a_1_2t0 0.001p
Cw6 xcore_xp__a_1_2t0 xcore_xp__a_1_2t1 7e-15
Cw7 INP xcore_xp__a_1_2t1
+ 1.5e-15
Cw8 OUTN VSS 6F
Cw9 xcore_xn__a_3_4t0 VSS 2.5E-15
Cw10 OUTP VSS 3fF
Cw11 INP VSS 0
.ends amp_small
