* pfbamp stand-in for char/headroom.sp whose least margin is the tail reference's cascode, the last finger read
*
* Each finger that char/headroom.sp reads sits at its path, 4/0.5 um with
* its gate at 0.8 V and its drain held by a source.
* The tail reference's cascode has 50 mV across it, in triode, and every
* other finger 0.6 V, so least_margin_mv is tail_reference_cascode_margin_mv
* and negative.
.subckt stand_bias VSS
Xmn1_1 d_Xmn1_1 g_Xmn1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_Xmn1_1 d_Xmn1_1 VSS 0.6
Vg_Xmn1_1 g_Xmn1_1 VSS 0.8
Xmc1_1 d_Xmc1_1 g_Xmc1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_Xmc1_1 d_Xmc1_1 VSS 0.6
Vg_Xmc1_1 g_Xmc1_1 VSS 0.8
Xmn2_1 d_Xmn2_1 g_Xmn2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_Xmn2_1 d_Xmn2_1 VSS 0.6
Vg_Xmn2_1 g_Xmn2_1 VSS 0.8
Xmc2_1 d_Xmc2_1 g_Xmc2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_Xmc2_1 d_Xmc2_1 VSS 0.6
Vg_Xmc2_1 g_Xmc2_1 VSS 0.8
.ends stand_bias
.subckt stand_tail VSS
XMO1 d_XMO1 g_XMO1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_XMO1 d_XMO1 VSS 0.6
Vg_XMO1 g_XMO1 VSS 0.8
XMCO1 d_XMCO1 g_XMCO1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_XMCO1 d_XMCO1 VSS 0.6
Vg_XMCO1 g_XMCO1 VSS 0.8
XMR1 d_XMR1 g_XMR1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_XMR1 d_XMR1 VSS 0.6
Vg_XMR1 g_XMR1 VSS 0.8
XMCR1 d_XMCR1 g_XMCR1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Vd_XMCR1 d_XMCR1 VSS 0.05
Vg_XMCR1 g_XMCR1 VSS 0.8
.ends stand_tail
.subckt stand_core TAIL VSS
Xtail VSS stand_tail
Vtail TAIL VSS 0.5
.ends stand_core
.subckt stand_amp TAIL VSS
Xcore TAIL VSS stand_core
.ends stand_amp
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Xbias VSS stand_bias
Xamp TAIL VSS stand_amp
Vncas NCAS VSS 1.1
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
.ends pfbamp
