* pd: power-down current and bias settling of pfbamp
*
* Inputs held at VCM = 1.377 V (benches/vcm.sp at tt). The tail current
* is read on a replica of one output unit of the tail mirror (2 bottom
* and 2 cascode fingers of 5/0.625 um, a tenth of the tail) whose gates copy
* the labelled nets NBIAS and NCAS through ideal buffers, and whose drain
* sits at 0.562 V, near the tail's own drain. Its ON value comes from an
* operating point of this netlist with PD low.
* Prints ipd_ua (VDD current with PD high), ion_ua (replica, ON) and
* t90_ns: from PD falling through VDD/2 until the replica current last
* enters 90 to 110 % of its ON value. A current still outside the band
* at the end of the run gives the run's length after the edge, 400 ns.

.param vcm = 1.377
.param tfall = 100n

* Trapezoidal integration rings the replica's drain current by about
* 10 % of its ON value from step to step after a fast bias edge; Gear's
* method does not.
.options method=gear
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 pulse({vdd} 0 {tfall - 0.5n} 1n 1n 10 20)
Vcm inp 0 {vcm}
Vcn inn inp 0
Xdut inp inn outp outn pd vdd vss pfbamp

* Steer the ON operating point to the ON state. Without the start-up the
* zero-current state also solves it, and at hot corners Newton finds that
* one; the nodesets guide only its first iterations. PG sits about 1.2 V
* below VDD and NG about 0.65 V above VSS at every corner of the grid.
.nodeset v(xdut.xbias.pg) = {vdd - 1.2} v(xdut.xbias.ng) = 0.65

* tail replica
Bnb rnb 0 v = v(xdut.nbias)
Bnc rnc 0 v = v(xdut.ncas)
Vrd rd 0 0.562
XMc1 rd rnc rx vss sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMc2 rd rnc rx vss sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMb1 rx rnb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMb2 rx rnb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.625

.control
  set num_threads=1
  * ON value, PD low
  alter vpd pulse = [ 0 0 0 1n 1n 10 20 ]
  let ion = 0
  op
  let ion = -i(vrd)
  let ion_ua = ion * 1e6
  * refuse a bias that is off in the ON state
  if ion < 1e-6
    echo "pd: the replica carries $&ion A with PD low; the bias is off"
    quit 1
  end
  * keep ON figures across plots
  set ion_s = $&ion
  set ion_ua_s = $&ion_ua
  * power-down current, PD high
  alter vpd pulse = [ $&vdd $&vdd 0 1n 1n 10 20 ]
  op
  let ipd_ua = -i(vdd) * 1e6
  set ipd_ua_s = $&ipd_ua
  * release PD and time the tail
  alter vpd pulse = [ $&vdd 0 99.5n 1n 1n 10 20 ]
  let t_end = 0
  tran 0.1n 500n 0 0.2n
  let t_end = time[length(time) - 1]

  * refuse a run that stopped early
  if t_end < 499.9n
    echo "pd: the transient stopped at $&t_end s, before 500 ns"
    quit 1
  end
  let ion = $ion_s
  let itail = -i(vrd)
  let off = abs(itail - ion) gt 0.1 * ion
  let n = length(time)

  * refuse a tail that is on while PD is high, which leaves nothing to time
  if off[0] = 0
    echo "pd: the tail current is within 10 % of its ON value while PD is high"
    quit 1
  end
  let ix = vector(n)
  let last = vecmax(off * ix)

  * A current still outside the band at the end has not settled within
  * the run, so t90 is longer than the run after the edge. Print that
  * length as t90, a lower bound, so that the row fails on a figure.
  if off[n - 1] > 0
    echo "pd: the tail current ends outside 90 to 110 % of its ON value; t90 is longer than the run"
    let t90_ns = (time[n - 1] - 100n) * 1e9
  else
    let t90_ns = (time[last + 1] - 100n) * 1e9
  end
  echo "ipd_ua = $ipd_ua_s"
  echo "ion_ua = $ion_ua_s"
  echo "t90_ns = $&t90_ns"
  quit 0
.endc
.end
