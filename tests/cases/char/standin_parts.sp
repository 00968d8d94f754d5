* Stand-in parts shared by the char deck's cases
*
* The bias is two sources. amp_pair holds 40 kit fingers under the names
* that the deck reads, and amp_res is ideal: RL 1 kohm, R1 500 ohm and
* R2 3 kohm a side, with 2, 1 and 6 fF at each end of RL, R1 and R2, so
* the deck must read 4, 2 and 12 fF a chain.
.subckt bias_cgm NBIAS NCAS PD VDD VSS
Vnb NBIAS VSS 0.8
Vnc NCAS VSS 1.1
.ends bias_cgm

.subckt amp_pair DA DB GA GB S VSS
XMA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA5 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA6 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA7 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA8 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA9 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA10 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA11 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA12 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA13 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA14 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA15 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA16 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA17 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA18 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA19 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMA20 DA GA S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB5 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB6 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB7 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB8 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB9 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB10 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB11 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB12 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB13 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB14 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB15 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB16 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB17 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB18 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB19 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XMB20 DB GB S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
.ends amp_pair

.subckt amp_res LP1 LP2 LN1 LN2 R1P1 R1P2 R1N1 R1N2 R2P1 R2P2 R2N1 R2N2 VSS
RP LP1 LP2 1k
CP1 LP1 VSS 2f
CP2 LP2 VSS 2f
RN LN1 LN2 1k
CN1 LN1 VSS 2f
CN2 LN2 VSS 2f
RA R1P1 R1P2 500
CA1 R1P1 VSS 1f
CA2 R1P2 VSS 1f
RB R1N1 R1N2 500
CB1 R1N1 VSS 1f
CB2 R1N2 VSS 1f
RF R2P1 R2P2 3k
CF1 R2P1 VSS 6f
CF2 R2P2 VSS 6f
RG R2N1 R2N2 3k
CG1 R2N1 VSS 6f
CG2 R2N2 VSS 6f
.ends amp_res
