* pfbamp stand-in for char/split.sp: 20 tail fingers fed through 1 kohm, 100 uA of bias and 10 kohm from VDD into each input
*
* The tail fingers are the output cascode fingers XMCO1 to XMCO20 at the
* path that the deck reads (xdut.xamp.xcore.xtail). All the current of
* Rtail flows through them, so tail_ua is the current of Rtail. The
* bias stand-in Ibias draws 100 uA from VDD. Each input has 10 kohm to
* VDD, so with the inputs at 1.377 V and VDD at 1.8 V each carries
* 42.3 uA into the source: input_ua = 84.6 and bias_ua = 100.0.
* OUTP and OUTN copy the inputs, so output_cm_v = 1.377.
.subckt stand_tail OUT VSS
Vgate gate VSS 0.9
XMCO1 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO2 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO3 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO4 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO5 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO6 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO7 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO8 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO9 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO10 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO11 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO12 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO13 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO14 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO15 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO16 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO17 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO18 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO19 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMCO20 OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stand_tail
.subckt stand_core TAIL VSS
Xtail TAIL VSS stand_tail
.ends stand_core
.subckt stand_amp TAIL VSS
Xcore TAIL VSS stand_core
.ends stand_amp
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Rtail VDD TAIL 1k
Xamp TAIL VSS stand_amp
Ibias VDD VSS 100u
Rinp VDD INP 10k
Rinn VDD INN 10k
Eop OUTP VSS INP VSS 1
Eon OUTN VSS INN VSS 1
.ends pfbamp
