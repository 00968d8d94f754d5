* pd: NBIAS levels that put the bench's tail replica at set fractions of its ON current
*
* The replica is copied from benches/pd.sp (2 bottom and 2 cascode fingers
* of 5/0.625 um, drain at 0.562 V) with NCAS held at 1.10834 V. The ON
* current is read at NBIAS = 0.78415 V, and NBIAS is swept from 0.3 to 0.9 V
* in 0.1 mV steps; each level is where the swept current crosses its
* fraction, interpolated between steps. NBIAS and NCAS are pfbamp's own at
* tt and 1.8 V with the inputs at 1.377 V, from an operating point of the
* views at commit b39c3e7. Run by tests/test_benches.py behind the kit's
* header; the pd stand-ins hold the levels it prints.

Vnb rnb 0 0.78415
Vnc rnc 0 1.10834
Vrd rd 0 0.562
XMc1 rd rnc rx 0 sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMc2 rd rnc rx 0 sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMb1 rx rnb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.625
XMb2 rx rnb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.625

.control
  set num_threads=1
  * ON current
  op
  let ion = -i(vrd)
  set ion_s = $&ion
  let ion_ua = ion * 1e6
  echo "sweep_ion_ua = $&ion_ua"

  * sweep NBIAS and find each crossing
  dc vnb 0.3 0.9 0.1m
  let ion = $ion_s
  let ratio = -i(vrd) / ion
  let current = -i(vrd)
  meas dc nbias_89 when ratio = 0.89 rise = 1
  meas dc nbias_90 when ratio = 0.90 rise = 1
  meas dc nbias_91 when ratio = 0.91 rise = 1
  meas dc nbias_109 when ratio = 1.09 rise = 1
  meas dc nbias_111 when ratio = 1.11 rise = 1
  meas dc nbias_0u9 when current = 0.9u rise = 1
  meas dc nbias_1u1 when current = 1.1u rise = 1
  echo "nbias_89 = $&nbias_89"
  echo "nbias_90 = $&nbias_90"
  echo "nbias_91 = $&nbias_91"
  echo "nbias_109 = $&nbias_109"
  echo "nbias_111 = $&nbias_111"
  echo "nbias_0u9 = $&nbias_0u9"
  echo "nbias_1u1 = $&nbias_1u1"
  quit 0
.endc
.end
