* flat_t06.sp written as a Magic extraction would be, T = 0.6
*
* Hierarchical names are joined with '_', RC pieces are named
* NET__label<k>x<t|n><j>, and the fingers are X instances of test_nfet,
* a subcircuit that only the header defines.
.subckt pfbamp INP INN OUTP OUTN PD VDD VSS
Rw0 INP x1_XP 1.2k
Rw1 INN x1_XN 1.2k
Rw2 x1_XP OUTP 8.8k
Rw3 x1_XN OUTN 8.8k
Rw4 VDD OUTP 10k
Rw5 VDD OUTN 10k
Rw6 x1_XP x1_XP__label0xt1 12.5
Rw7 x1_XP x1_XP__label0xn3 12.5
Rw8 x1_XN x1_XN__label1xt0 12.5
X0 OUTN x1_XP__label0xt1 x1_TAIL VSS test_nfet ad=1 as=1 w=10u l=1u
X1 OUTN x1_XP__label0xn3 x1_TAIL VSS test_nfet ad=1 as=1 w=10u l=1u
X2 OUTP x1_XN__label1xt0 x1_TAIL VSS test_nfet ad=1 as=1 w=10u l=1u
X3 OUTP x1_XN x1_TAIL VSS test_nfet ad=1 as=1 w=10u l=1u
I0 x1_TAIL VSS 250u
Cw0 x1_XP__label0xt1 VSS 1.5f
.ends pfbamp
