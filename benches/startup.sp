* startup: pfbamp's bias starts with PD low, after VDD ramps and from rest
*
* Three copies of pfbamp, PD low throughout, inputs at VCM = 1.377 V
* scaled with their own supply (benches/vcm.sp at tt):
*   r10n  VDD ramps from 0 in 10 ns
*   r10u  VDD ramps from 0 in 10 us
*   rest  VDD steady, every bias node held at its zero-current state
*         (NG, NBIAS, NCAS, SU at 0 V, PG at VDD) by .ic at the start
* Each copy feeds a replica of one output unit of the tail mirror, as in
* benches/pd.sp. The ON value is the replica current of an operating
* point with VDD steady and PD low. Prints ion_ratio for each copy, the
* replica current 2 us after the ramp ends over the ON value, and
* t_on_us, the time at which the current last enters 90 to 110 %.

.param vcm = 1.377
.param vdd_nom = 1.8

* Trapezoidal integration rings the replica's drain current by about
* 10 % of its ON value from step to step after a fast bias edge; Gear's
* method does not.
.options method=gear
Vss vss 0 0
Vpd pd 0 0

* supplies
Vr10n s10n 0 pwl(0 0 10n {vdd} 12u {vdd})
Vr10u s10u 0 pwl(0 0 10u {vdd} 12u {vdd})
Vrest srest 0 {vdd}

* inputs follow each supply
Bi10n i10n 0 v = {vcm / vdd_nom} * v(s10n)
Bi10u i10u 0 v = {vcm / vdd_nom} * v(s10u)
Virest irest 0 {vcm * vdd / vdd_nom}

X10n i10n i10n o10np o10nn pd s10n vss pfbamp
X10u i10u i10u o10up o10un pd s10u vss pfbamp
Xrest irest irest orestp orestn pd srest vss pfbamp

* zero-current state of the steady copy
.ic v(xrest.xbias.ng)=0 v(xrest.nbias)=0 v(xrest.ncas)=0 v(xrest.xbias.su)=0 v(xrest.xbias.pg)={vdd}

* tail replicas, one output unit each
.subckt tail_unit d nb nc vss
XMc1 d nc x vss sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMc2 d nc x vss sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMb1 x nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMb2 x nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.625
.ends tail_unit
Bnb10n nb10n 0 v = v(x10n.nbias)
Bnc10n nc10n 0 v = v(x10n.ncas)
Bnb10u nb10u 0 v = v(x10u.nbias)
Bnc10u nc10u 0 v = v(x10u.ncas)
Bnbrest nbrest 0 v = v(xrest.nbias)
Bncrest ncrest 0 v = v(xrest.ncas)
Vd10n d10n 0 0.562
Vd10u d10u 0 0.562
Vdrest drest 0 0.562
Xu10n d10n nb10n nc10n vss tail_unit
Xu10u d10u nb10u nc10u vss tail_unit
Xurest drest nbrest ncrest vss tail_unit

.control
  set num_threads=1
  * ON value: steady supply, PD low
  let ion = 0
  op
  let ion = -i(vdrest)
  if ion < 1e-6
    echo "startup: the replica carries $&ion A at the operating point; no ON value"
    quit 1
  end
  set ion_s = $&ion
  * ramps and rest
  let t_end = 0
  tran 0.2n 12u 0 20n
  let t_end = time[length(time) - 1]

  * refuse a run that stopped early
  if t_end < 11.999u
    echo "startup: the transient stopped at $&t_end s, before 12 us"
    quit 1
  end
  let ion = $ion_s
  let ix = vector(length(time))
  foreach copy 10n 10u rest
    let itail = -i(vd$copy)
    let n = length(itail)
    let ion_ratio = itail[n - 1] / ion
    let off = abs(itail - ion) gt 0.1 * ion
    let last = vecmax(off * ix)
    let t_on_us = time[last] * 1e6
    echo "startup $copy: last outside the band at $&t_on_us us"
    echo "ion_ratio = $&ion_ratio"
    echo "t_on_us = $&t_on_us"
  end
  quit 0
.endc
.end
