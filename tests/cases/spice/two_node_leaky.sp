Two-node model check: ideal differential pair with a leaky gate
* The deck two_node.sp with 3 kohm from each gate to ground, so that R_in counts.
* tests/design_ac.rs reads these parameters and compares the model's GBW with this run's.
.param gm=4.671e-3 rout=820 rin=3000 r1=700 r2=2300
.param cgs=95e-15 cgd=22e-15 cout=35e-15 cload=50e-15

* inputs, half the signal each
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* feedback network
r1p inp xp {r1}
r1n inn xn {r1}
r2p xp outp {r2}
r2n xn outn {r2}
rinp xp 0 {rin}
rinn xn 0 {rin}

* pair as transconductors; the device on XP drains OUTN
gp outn 0 xp 0 {gm}
gn outp 0 xn 0 {gm}
cgsp xp 0 {cgs}
cgsn xn 0 {cgs}
cgdp xp outn {cgd}
cgdn xn outp {cgd}

* loads
rlp outp 0 {rout}
rln outn 0 {rout}
coutp outp 0 {cout}
coutn outn 0 {cout}
clp outp 0 {cload}
cln outn 0 {cload}

.control
set num_threads=1
ac dec 400 1e6 1e12
let gain = mag(v(outp) - v(outn))
let norm = gain / gain[0]
meas ac f3db when norm=0.70710678 fall=1
let h_dc = gain[0]
let f3db_ghz = f3db / 1e9
let gbw_ghz = h_dc * f3db_ghz
echo "two_node: h_dc = $&h_dc"
echo "two_node: f3db_ghz = $&f3db_ghz"
echo "two_node: gbw_ghz = $&gbw_ghz"
quit
.endc
.end
