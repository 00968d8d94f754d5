* Bias stand-ins of ideal sources for the loop bench's cases
*
* bias_ideal holds NBIAS at 0.1 V and NCAS at 0.12 V, with its ports in an
* order unlike the bench's. bias_no_ncas lacks NCAS, bias_extra has a port
* the bench does not know.
.subckt bias_ideal VSS NCAS VDD PD NBIAS
VNBIAS NBIAS VSS 0.1
VNCAS NCAS VSS 0.12
RVDD VDD VSS 1meg
RPD PD VSS 1meg
.ends bias_ideal

.subckt bias_no_ncas NBIAS PD VDD VSS
VNBIAS NBIAS VSS 0.1
RVDD VDD VSS 1meg
RPD PD VSS 1meg
.ends bias_no_ncas

.subckt bias_extra NBIAS NCAS PD VDD VSS IREF
VNBIAS NBIAS VSS 0.1
VNCAS NCAS VSS 0.12
RVDD VDD VSS 1meg
RPD PD VSS 1meg
RIREF IREF VSS 1meg
.ends bias_extra
