# pfbamp on SKY130

`pfbamp` is the differential amplifier with resistive positive feedback of the thesis "Circuit Solutions to Compensate for Device Degradation in Analog Design in Scaled Technologies", section 4.1, with its constant-gm bias. An NMOS pair drives two load resistors RL. R1 joins each input pin to its pair gate (XP, XN), and R2 joins each gate to the output that moves in phase with it, so the feedback around the pair is positive and raises the differential gain above that of the open core. The loop gain at DC, T = gm·(RL ∥ ro)·R1/(RL ∥ ro + R1 + R2), is held near 0.69, below the 0.75 row and far from the latch at 1.

On SKY130 every cell of the block is laid out, `amp_core`, `amp_pfb`, `amp_open`, the bias `bias_cgm` and the top cell `pfbamp`, and each is clean in DRC and LVS (see Layout, Bias layout and Top cell layout). The SPICE views are built by `tuspa build` from the descriptions in `block/sky130/`, with R1 and R2 taken from `design/sky130/feedback.toml`, which `make char` and `tuspa design` write. signoff judges every row on the extracted `pfbamp` (see Extraction). After extraction every row is met at the CI corners and over the 40 samples except GBW, which misses at every corner, from 1.50 to 1.99 GHz (see Results after extraction). On the schematic every row is met at the 77 corners of the thesis's grid and its crossings and over 40 mismatch samples (`doc/corners-sky130.md`). `doc/study-sky130.md` records how the block was sized.

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | input | differential input, at 1.377 V common mode, or at 1.377 V scaled by VDD/1.8 |
| OUTP, OUTN | output | differential output, OUTP rises when INP rises |
| PD | input | power-down, asserted high, driven from logic on VDD so that its high level is VDD |
| VDD | supply | 1.8 V, from 1.62 to 1.98 V |
| VSS | supply | ground |

A PD high level below VDD leaves the load header and the PD inverter of `bias_cgm` partly on, and the power-down current row then fails.

Drive the inputs from a source of at most 25 Ω a side. A driver resistance adds to R1 and raises T. A like stage cannot drive the block directly (see Driving the block).

## Cells

| cell | contents | ports |
|---|---|---|
| `amp_core` | pair, RL, R1, R2, tail mirror and load header; R2 ends on FP and FN | INP INN OUTP OUTN FP FN NBIAS NCAS PD VDD VSS |
| `amp_pfb` | `amp_core` with FP on OUTP and FN on OUTN | INP INN OUTP OUTN NBIAS NCAS PD VDD VSS |
| `amp_open` | `amp_core` with FP and FN left open, the reference of the gain row | INP INN OUTP OUTN NBIAS NCAS PD VDD VSS |
| `bias_cgm` | beta multiplier with R0, cascode bias, start-up and power-down | NBIAS NCAS PD VDD VSS |
| `pfbamp` | `amp_pfb` and `bias_cgm` | INP INN OUTP OUTN PD VDD VSS |

`amp_pfb` and `amp_open` hold the same core, so the two differ only in where R2 ends. NBIAS (the tail mirror's reference node) and NCAS (the cascode gate line) are nets of `pfbamp`, so a bench can reach them by name (`xdut.nbias`).

## Core

| device | kind | size | value at tt |
|---|---|---|---|
| pair, A and B | `pair_abba`, nfet_01v8 | 20 fingers of 6/0.25 µm each, 5 rows of `D A B B A D` | 313 µA and gm = 6.0 mS per device |
| RL | `res_array`, res_high_po | 4.5 strips of 2.85/1.04 µm a side (4 in series, then 2 in parallel) | 1178 Ω |
| R1 | same array | 2.25 strips a side (2 in series, then 4 in parallel), from `feedback.toml` | 589 Ω |
| R2 | same array | 14.5 strips a side (14 in series, then a pair in parallel), from `feedback.toml` | 3794 Ω |
| tail | `mirror_cascode`, nfet_01v8 | `D O O O O O R O O O O O D`, 5/0.625 µm | 10 × the bias's reference |
| header | pfet_01v8 | 8 fingers of 5/0.15 µm | on while PD is low |

The values at tt come from `make hand-checks` at ca30fd3 (`hand_pair_op.sp` and `hand_bias.sp`).

RL, R1 and R2 are strips of one array of 72, dummies included, made by the compiler from their strip counts. Each resistor stands in a row of its own with a dummy at each end, its series strips split in two halves on either side of its groups, and every row is centred on the block's axis, so every resistor has its centroid there (see Layout). One strip is 261.7 Ω at tt, 27 °C. A fraction of a strip is a group of strips in parallel, so that every strip keeps one size and tracks the others.

The header carries the common-mode current of both loads, about 0.63 mA at tt. It is off in power-down, so that no current flows from VDD through RL, R2 and R1 into an input held at its common mode.

## Bias

The bias is a beta multiplier. MN1 and MN2 share the gate NG, MN2 is K = 11 times MN1 and has R0 at its source, and the PMOS mirror MP1 and MP2 forces equal currents into both. The loop settles where gm of MN1 is set by R0, about 31 µA at tt (`hand_bias.sp`, `make hand-checks` at ca30fd3). MN1 has the W/L of two pair fingers (48) and carries their current, so the pair's gm follows 1/R0 and gm·RL follows RL/R0, a ratio of strips. MP4 is twice MP2 and feeds NBIAS with twice the loop current, a tenth of the tail.

| device | kind | size | function |
|---|---|---|---|
| MN1 | nfet_01v8 | 2 × 16.8/0.7 µm | gm device, with its gate on NG |
| MN2 | nfet_01v8 | 22 × 16.8/0.7 µm | K = 11, source on R0 |
| R0 | res_high_po | 11 strips of 2.85/1.04 µm | 2878 Ω at tt |
| MC1, MC2 | nfet_01v8 | 2 × 5/0.15 µm each | cascodes of MN1 and MN2, gates on NCAS |
| MP1, MP2 | pfet_01v8 | 4 × 8/2 µm each | mirror; MP2 is the diode on PG |
| MP4 | pfet_01v8 | 8 × 8/2 µm | twice the loop current, into NBIAS |
| MP3 | pfet_01v8 | 2 × 8/2 µm | half the loop current, into MCAS |
| MCAS | nfet_01v8 | 1 × 1/2 µm | diode that sets NCAS |
| su_pull | pfet_01v8 | 0.42/8 µm | weak pull-up of SU while PD is low |
| su_sense | nfet_01v8 | 4/0.15 µm | pulls SU low once NG has risen |
| su_inject | nfet_01v8 | 1/0.5 µm | pulls PG low while SU is high |
| pd_ng, pd_nbias, pd_ncas, pd_su | nfet_01v8 | 1/0.15 µm | hold NG, NBIAS, NCAS and SU at VSS while PD is high |
| pd_pg | pfet_01v8 | 1/0.15 µm | holds PG at VDD while PD is high |
| inv_p, inv_n | pfet_01v8, nfet_01v8 | 1/0.15 and 0.5/0.15 µm | PD inverter to PDB |

The start-up needs no supply edge. While NG is low, su_pull lifts SU, and su_inject pulls PG down until the loop conducts and su_sense, gated by NG, pulls SU back to about 18 mV. With PD high every bias node is held at its zero-current state and su_pull is off, so the start-up draws nothing.

At tt the tail's bottom fingers have 0.269 V across them against a saturation voltage of 0.158 V, and its cascode fingers 0.292 V against 0.160 V (`make hand-checks`). At 1.62 V the margin is gone at some corners. `char/headroom.sp` reads VDS against VDSAT of every cascoded finger over the grid at both ends of the input common mode, and finds MC2 and, with the inputs at the scaled level, the tail's cascode in triode at the hot corners, while the bottom devices that set the currents stay saturated. Every row holds there (`doc/study-sky130.md`, Headroom).

## Layout

`amp_core` is laid out by `tuspa build` from the `[layout]` table of `block/sky130/amp_core.toml`. The cells stand in four tiers on one vertical axis: the load header, the resistor array of RL, R1 and R2, the pair under the middle of the array, and the tail mirror. Each cell sits in its own guard ring. The header is a PMOS row of its own (8 fingers of 5/0.15 µm) in an n-well inside an n-tap ring on VDD, and its source joins the ring. `amp_pfb` and `amp_open` each place `amp_core` alone, and `amp_pfb` adds the two runs that join FP to OUTP and FN to OUTN across the array.

![amp_pfb](pictures/amp_pfb.png)

The array stands its resistors in rows (`arrangement = "rows"`), from the top R1P, R1N, RL on the P side, RL on the N side, R2P and R2N, so that R2, the resistor whose inner nodes weigh most on GBW, lies next to the pair. Each row is a serpentine. The strips of a resistor follow each other along the row, and each inner node joins the heads of two neighbouring strips with a metal-1 bridge over the 0.21 µm between them. The rows stand 1 µm apart (`row_space`), because the heads that face each other across a space belong to the two sides of the amplifier and move in antiphase. In scratch runs of `ac_x` at tt, with `row_space` edited by hand in `amp_core.toml`, the least space of 0.21 µm read 1.67 GHz, 1 µm read 1.77 GHz and 2 µm only 0.01 GHz more. The groups of parallel strips stand in the middle of their row, between the two halves of the series run.

The primitives offer their ports on metal 2. The pair runs its gate and drain straps up through its ring and its source straps down, and the tail runs OUT up and IN and VC down. The array offers each end of a resistor as a metal-2 pad over its head. The block wires above the primitives, so nothing it draws touches their own metal.

| level | use |
|---|---|
| metal 1 | bridges that join the VSS rings of the array, the pair and the tail |
| metal 2 | pins of the primitives |
| metal 3 | runs up and down, 0.33 µm wide, one for each column of a net's pins |
| metal 4 | runs across that join a net's columns, kept 1.3 µm from other runs where there is room |

Each resistor's first end stands at the left of its row, and `amp_core` lists the ends so that XP, OUTN and FN end left of the axis and XN, OUTP and FP right of it. XP and XN, OUTN and OUTP, and FN and FP are then routed as mirror images about the axis, a row apart in height. A run across on metal 4 joins the ends of R1 and R2 at XP to the pair's gate below the middle, and likewise at XN. The rows of RL stand between those of R1 and R2, where the runs of XP and XN down to the pair pass their ends. The block's router fixes the column of a net before it looks for its run across, and with RL above R1 the runs of OUTN in `amp_pfb` found no free run across. Every port has a label in the top cell, on a run of its net or on a copy of one of its pins.

| check | amp_core | amp_pfb | amp_open |
|---|---|---|---|
| drc (KLayout deck and Magic full rules) | pass | pass | pass |
| lvs | pass, 172 devices and 11 ports | pass, 172 devices and 9 ports | pass, 172 devices and 9 ports |
| pex (`parasitics = "rc"`) | pass, 334.2 fF of wiring | pass, 338.5 fF | pass, 334.2 fF |
| lef | pass | pass | pass |
| geometric check | pass (pair, array, tail) | pass | pass |
| size | 56.9 × 105.755 µm | 56.9 × 105.755 µm | 56.9 × 105.755 µm |

These come from `signoff run signoff/pfbamp_sky130.toml -j 4` at commit 1a2b9f5, with R2 of 14.5 strips, and `make check-geometry KIT=sky130` at commit 8c8027c. The rows of R2, 16 strips and two dummies each, set the width. The block takes 6017 µm². The 12 dummies of the rows, against 2 in one row, make 172 devices where one row made 162.

## Bias layout

`bias_cgm` is laid out by `tuspa build` from the `[layout]` table of `block/sky130/bias_cgm.toml`. Its cells stand in five tiers on one vertical axis, 2 µm apart. The PMOS mirror is on top. The power-down switches, the start-up devices, the PD inverter and the cascodes MC1, MC2 and MCAS fill the two tiers below it, each a plain row of its fingers in its own ring. MN1 and MN2 stand under them, and R0 (`bias_r0`, 11 strips in series between two dummy strips) is at the bottom. Every net of the mirror leaves its ring downward, toward the rows it feeds, and RS and VSS of MN1 and MN2 leave downward to R0.

![bias_cgm](pictures/bias_cgm.png)

MN1 and MN2 form the matched group `beta`, and MP1 to MP4 the group `mirror`. A group is one row of fingers in its own guard ring, drawn from its devices' `[[device]]` entries and a pattern of one letter a finger with a dummy D at each end.

| group | devices | pattern | finger | dummies |
|---|---|---|---|---|
| `beta` | A = MN1, B = MN2 | `D B B B B B B B B B B B A A B B B B B B B B B B B D` | 16.8/0.7 µm | 2 at the ends, 2 inside |
| `mirror` | A = MP1, B = MP2, C = MP3, E = MP4 | `D E E A A B B E E C C E E B B A A E E D` | 8/2 µm | 2 at the ends |

The fingers of MP1 to MP4 come in pairs that share their VDD sources, so the mirror needs no dummy inside the row. MN1 and MN2 share no source or drain net, so the compiler puts a dummy between each run of MN2 and the two fingers of MN1. Every dummy has its gate on the ring's rail and is written in the netlist as an instance of its own (`Xbeta_dummy_1` to `Xbeta_dummy_4`, `Xmirror_dummy_1` and `Xmirror_dummy_2`), so the netlist holds 76 kit devices, one line a finger. Each device of a group has its gate centroid at the middle of its row, the inner dummies included.

The top cell carries a label for each port and for three inner nets that the benches' nodesets name.

| label | layer | net |
|---|---|---|
| NBIAS, NCAS, PD, VSS | metal 3 | ports, on a run of their net |
| VDD | metal 2 | port, on a copy of the mirror's VDD pin |
| PG, NG, SU | metal 3 | inner nets, on a run of their net (`labels` in `[layout]`) |

| check | bias_cgm |
|---|---|
| drc (KLayout deck and Magic full rules) | pass |
| lvs | pass, 76 devices and 5 ports |
| pex (`parasitics = "rc"`) | pass, 341.5 fF of wiring |
| lef | pass, 5 pins |
| geometric check | pass (`beta`, `mirror` and R0) |
| size | 51.31 × 63.68 µm, 3267 µm² |

These come from `signoff run signoff/pfbamp_sky130.toml --only drc,lvs,pex,lef` and `make check-geometry KIT=sky130` at commit 0ad8dee. The geometric check proves, for each group, that the gate centroids of its devices lie within 5 nm of each other and of the middle between the end dummies, that both end dummies are tied to the ring, and that the ring's tap is one polygon with one hole.

## Top cell layout

`pfbamp` is laid out by `tuspa build` from the `[layout]` table of `block/sky130/pfbamp.toml`. It places `amp_pfb` over `bias_cgm` on one vertical axis, so that the tail at the bottom of the core faces the bias, which feeds it NBIAS and NCAS.

![pfbamp](pictures/pfbamp.png)

A placed block offers the cell above one pin for each of its ports, the one nearest the other cells' pins of that net, because its own wiring already joins the rest. Its supplies come as the metal-1 sides of its rings. The block compiler picks the side nearest the other cells and puts a metal-2 stub with a via on it, where neither the stub nor a straight run from it to the block's edge meets other metal. VDD and VSS are then wired as the signal nets are, a run on metal 3 from each stub and a run across on metal 4. The core's only VDD ring is the load header's at its top, so VDD runs down on metal 3 over the middle of the array and the pair to the bias.

The top cell labels every port, NBIAS and NCAS, and the bias's PG, NG and SU by the names that the flat netlist gives them (`Xbias_PG`, `Xbias_NG` and `Xbias_SU`, from `labels = ["bias/PG", ...]`). The pd bench's nodesets and the startup bench's initial conditions name these nets, and under a layout fault signoff finds only the nets that the top cell labels.

| check | pfbamp |
|---|---|
| drc (KLayout deck and Magic full rules) | pass |
| lvs | pass, 248 devices and 7 ports |
| pex (`parasitics = "rc"`) | pass, 716.0 fF of wiring |
| lef | pass, 7 pins |
| geometric check | pass (the core's pair, array and tail, the bias's groups and R0) |
| size | 56.9 × 172.435 µm, 9812 µm² |

These come from `signoff run signoff/pfbamp_sky130.toml -j 4` at commit 1a2b9f5 and `make check-geometry KIT=sky130` at commit 8c8027c. The area is almost four times the 2500 µm² stretch row, which gates nothing. The rows of R2 set the width, and the core and the bias stand one above the other.

The core reaches the bias's VSS through one stub route, with single cuts, 0.33 µm of metal 3 and 0.3 µm of metal 4, and the core's supply current of about 0.6 mA flows through it. In Magic's netlist NBIAS sits 29.6 mV higher at tt than in the joined netlist (see Extraction). Wide straps with rows of cuts between the two cells' rings are not drawn yet.

## Extraction

signoff simulates every row on the extracted `pfbamp`, and the dc bench also on the extracted `amp_open` with its own extracted `bias_cgm`. These netlists are the project's own, written by `make pex KIT=sky130`. It takes Magic's netlists with wire resistance (`signoff extract -D pex=`, `parasitics = "rc"`) and runs `pex/join_supplies.py` on each, which shorts every resistor of 1 kΩ or more between two pieces of VDD or of VSS. Every other resistor and every capacitor stays. `signoff/pfbamp_sky130.toml` names the results as the cells' `extracted` netlists, and signoff matches each against its schematic and holds it to at least half of Magic's capacitance.

Magic meshes the p-well and the n-wells under a block as resistive layers, of 4.4 kΩ and 950 Ω a square, and its thin tiles make resistors of up to 1e15 Ω. Metal, li and contacts give none over 1 kΩ. The well pieces carry no more than leakage, but they made up most of each netlist and most of each run's time, and with them the rows on the extracted block would have taken CI far past 60 minutes.

| netlist of `pfbamp` | resistors | capacitors |
|---|---|---|
| Magic's | 16881 | 1336 |
| supplies joined | 1616 | 1336 |

Joining the pieces also shorts what metal lay between them, wherever the well links them too. The table compares the two netlists at tt. The left column comes from `signoff sim -D pex= signoff/pfbamp_sky130.toml loop ac dc power pd offset --corner tt --samples 0`, the right one from `signoff run signoff/pfbamp_sky130.toml -j 6` (the offset from `signoff sim signoff/pfbamp_sky130.toml offset --corner tt --samples 0`), all at commit 0d285d2.

| figure at tt | Magic's netlist | supplies joined |
|---|---|---|
| T (loop.abeta) | 0.6580 | 0.6590 |
| H_DC and A_DC (dc) | 13.193 and 6.297 | 13.251 and 6.214 |
| gain enhancement | 6.424 dB | 6.577 dB |
| GBW | 1.7204 GHz | 1.7227 GHz |
| supply current | 0.7185 mA | 0.7226 mA |
| t90 | 68.14 ns | 66.15 ns |
| replica ON current (pd.ion_ua) | 80.08 µA | 61.25 µA |
| offset without mismatch | 0.1417 mV | 0.1425 mV |

T, GBW, supply current and offset agree within 0.6 %. The gain enhancement reads 0.15 dB higher on the joined netlist. The replica's current differs because NBIAS sits 29.6 mV higher in Magic's netlist (0.8118 against 0.7823 V in the ON operating point of the pd deck, read by hand from copies of the two commands' pd run folders at tt, with signoff's `.spiceinit`; these runs are not part of the project), while the supply current is the same: the core's VSS stands above the bias's by the drop along the single stub route between them (see Top cell layout), which the tail mirror's reference and outputs share, while the replica's sources sit on the ideal VSS of the bench. The join removes that drop, since the substrate links both cells' wells. The pd bench times the replica against its own ON value, so t90 stays comparable. The difference in the gain enhancement is the joined netlist's error at tt, and it is not known at the other corners.

## Input common mode

The inputs sit at the closed-loop output common mode at nominal supply, so that no DC current flows through R1 and R2 (the thesis, section 4.1.4.2, equations (4.4) and (4.5)). `benches/vcm.sp` holds both inputs at one level, sets that level to the mean of OUTP and OUTN, and repeats until the two agree within 1 µV. You run it with

```sh
signoff sim signoff/pfbamp_sky130.toml vcm --schematic --samples 0
```

| corner | output common mode with the inputs at it | current through each R1 there |
|---|---|---|
| tt, 1.8 V | 1.3774 V | 28 pA |
| slow, 1.62 V | 1.1434 V | 14 pA |
| fast, 1.98 V | 1.5802 V | −69 pA |

These come from that command at commit ca30fd3. At tt it gave 1.3774 V, so every bench and the loop bench (`--vcm 1.377`) hold the inputs at 1.377 V. At the other corners the same fixed input level is used, and the difference to the output common mode drives a current through R1 and R2. At fs with low passives, 1.98 V and 80 °C the outputs sit 80 mV above the inputs, so about 25 µA per side flows from VDD into the input sources, and the row supply_current carries it. With the inputs at 1.377 V scaled by VDD/1.8 the current flows the other way at high supply, and the project row input_cm_supply holds the supply at the scaled level, while supply_current holds it at the fixed one. Each input_cm row runs at the scaled level only, because its fixed level is the same run as its base row's.

## Driving the block

The block expects a differential driver whose common mode lies in the range below and whose output resistance is at most Rs,max a side.

| supply | input common mode, fixed level | input common mode, level scaled by VDD/1.8 |
|---|---|---|
| 1.62 V | 1.377 V | 1.239 V |
| 1.8 V | 1.377 V | 1.377 V |
| 1.98 V | 1.377 V | 1.515 V |

| figure | value |
|---|---|
| Rs,max, driver resistance a side | 25 Ω |
| T at tt from an ideal source and through 25 Ω | 0.6714 and 0.6968 |
| DC input resistance, differential, a side, at tt | −342 Ω |
| DC input resistance, common mode, a side, at tt | 5.85 kΩ |
| output resistance a side at tt | 2.61 kΩ |

Every row of the specification holds with the inputs at either end of the range at every corner (project rows input_cm_gain, input_cm_loop, input_cm_gbw and input_cm_supply). The fixed level is the closed-loop output common mode at 1.8 V and tt. The scaled level is what a driver sees behind a termination to VDD. The rows run at the two ends only, not at levels between them.

Rs,max is the greatest driver resistance for which `tuspa design` could place T at tt inside its budget (`doc/study-sky130.md`, Driver resistance). The rows loop_gain_rs and hysteresis_rs, and the step rows, run the loop, hysteresis and step benches with 25 Ω in series with each input at every corner and in the 40 samples. A driver's resistance adds to R1, so T grows with it, and T reaches 1 at the magnitude of the differential input resistance, 342 Ω at tt and 293 Ω at fast.

R1 and R2 join each input pin to the output that moves with it, so a driver sees the feedback network and not a gate. For a differential input the gate moves further than the pin, because OUTP moves about 14.2 times as far as INP, and current therefore flows out of INP as INP rises. The differential input resistance is negative. For a common-mode change the tail holds the pair's current, and each input sees R1, R2, RL and its share of the load header in series. The positive feedback raises the output resistance per side to 1/(1/RL' + (1 − gm·R1)/(R1 + R2)), where RL' is RL ∥ ro.

A like stage cannot drive the block directly. Its output resistance as Rs puts T far past 1 and the driven block latches. With 2.61 kΩ in series with each input the loop bench read T = 2.484 at tt (`signoff sim signoff/pfbamp_sky130.toml loop --schematic --corner tt --samples 0 --at rs=2610` at commit 0715790), and the model gives 2.48. A buffer with an output resistance under 25 Ω, or a line terminated in 50 Ω at the receiver, must sit between two stages.

`char/drive.sp` measures the resistances from ideal sources and prints them per input or per side. Each resistance is a central difference over ±1 mV of the differential or the common-mode input, or over ±1 µA into OUTP and out of OUTN. `iin_ua` is the DC current into each input at its common mode, positive into the block. You run it at the seven CI corners and at both ends of the input common mode with

```sh
make drive KIT=sky130
```

which calls `signoff sim signoff/char_sky130.toml drive --schematic -D grid=none --corner CORNERS --at cm_scale=0,1` and leaves the runs in `build/signoff/drive/spec/drive/`. The figures below come from that command on the views of commit ad312e9, which equal those of 0715790. The model columns use gm and RL' (the `gm_ms` and `r_out_ohm` columns of `design/sky130/core.csv` at 0715790) with R1 and R2 as 2.25 and 15 strips of that corner's `r_unit_ohm`.

| corner | input level | rin_diff_ohm | model | rin_cm_ohm | rout_ohm | model | iin_ua |
|---|---|---|---|---|---|---|---|
| tt | 1.377 V | −342.1 | −342.0 | 5854 | 2610 | 2610 | −0.07 |
| slow | 1.377 V | −396.3 | −403.3 | 6721 | 2961 | 2913 | 35.53 |
| slow | 1.239 V | −399.8 | | 6564 | 2957 | | 14.86 |
| fast | 1.377 V | −294.2 | −293.2 | 5027 | 2242 | 2249 | −40.40 |
| fast | 1.515 V | −293.1 | | 5030 | 2242 | | −13.02 |
| ff, high passives, 1.98 V, 80 °C | 1.377 V | −354.3 | −353.2 | 6712 | 3230 | 3240 | −20.55 |
| ff, high passives, 1.98 V, 80 °C | 1.515 V | −352.2 | | 6719 | 3234 | | −0.05 |
| ss, low passives, 1.62 V, 0 °C | 1.377 V | −330.5 | −333.0 | 5069 | 2067 | 2052 | 35.23 |
| ss, low passives, 1.62 V, 0 °C | 1.239 V | −332.6 | | 4982 | 2065 | | 7.91 |
| fs, high passives, 1.62 V, 80 °C | 1.377 V | −388.9 | −394.5 | 6704 | 3009 | 2967 | 33.89 |
| fs, high passives, 1.62 V, 80 °C | 1.239 V | −393.5 | | 6534 | 2998 | | 13.15 |
| fs, low passives, 1.98 V, 80 °C | 1.377 V | −302.8 | −302.2 | 5065 | 2281 | 2286 | −21.24 |
| fs, low passives, 1.98 V, 80 °C | 1.515 V | −300.6 | | 5126 | 2286 | | 5.74 |

The model agrees within 2 % at every corner. `core.csv` is characterised at the fixed level only, so the scaled level has no model column. The model's T reaches 1 at exactly |rin_diff_ohm| of its own column, which checks the sign by hand: with the tt figures T = gm·RL'·(R1 + Rs)/(RL' + R1 + R2 + Rs) equals 1 at Rs = 342.0 Ω.

The loop bench with a source resistance in series with each input gives, at tt:

| Rs per side | T | T by the model |
|---|---|---|
| 0 Ω | 0.6714 | |
| 25 Ω | 0.6968 | 0.6968 |
| 50 Ω | 0.7220 | 0.7220 |

`tests/hand_rs.py` makes these runs and compares the growth of T with the model (see Hand checks).

## Benches

| bench | deck | prints | what it does |
|---|---|---|---|
| vcm | `benches/vcm.sp` | `vcm_v`, `ir1_ua` | finds the input common mode (no row) |
| dc | `benches/dc.sp` | `h_dc`, `a_dc`, `gain_enh_db` | slopes of OUTP − OUTN over ±1 mV for `pfbamp` and for `amp_open` with its own `bias_cgm`, in one deck, with the inputs at 1.377 V or, with `cm_scale = 1`, at 1.377 V scaled by VDD/1.8 |
| loop | `benches/loop.py` | `abeta` | T from two opposite injections at the pair's rewired gates, with `rs` in series with each input and the input level moved by `cm_scale` |
| ac | `benches/ac.sp` | `gbw_ghz`, `f3db_mhz` | H_DC × f−3dB of OUTP − OUTN with 50 fF from each output to VSS, the input level moved by `cm_scale` |
| offset | `benches/offset.sp` | `vos_mv` | a servo of gain 10⁴ drives INP − INN until OUTP = OUTN |
| power | `benches/power.sp` | `idd_ma` | VDD current with PD low and the inputs at 1.377 V, or with `cm_scale = 1` at 1.377 V scaled by VDD/1.8 |
| pd | `benches/pd.sp` | `ipd_ua`, `ion_ua`, `t90_ns` | VDD current with PD high; time from PD falling to the last entry of the tail current into 90 % to 110 % of its ON value |
| hysteresis | `benches/hysteresis.sp` | `hyst_mv`, `least_gain` | INP − INN ramped from −100 to +100 mV and back, 10 µs each way, read every 2 mV, through `rs` in series with each input |
| startup | `benches/startup.sp` | `ion_ratio` (three), `t_on_us` | three copies with PD low: VDD ramps of 10 ns and 10 µs, and VDD steady from the zero-current state |
| step | `benches/step.sp` | `overshoot_pct`, `settle_ns`, `rise_ns` | a 2 mV step of INP − INN at 1 ns through `rs` in series with each input, 50 fF from each output to VSS |

The tail current of the pd and startup benches is read on a replica of one output unit of the tail mirror (2 bottom and 2 cascode fingers of 5/0.625 µm, a tenth of the tail), whose gates follow NBIAS and NCAS through ideal buffers and whose drain sits at 0.562 V, the tail's own drain at tt. The ON value is the replica's current in an operating point of the same netlist with PD low. Nodesets near the ON levels of PG and NG steer that operating point to the ON state, which without the start-up is not the only solution. A current still outside the band at the end of the 500 ns run has not settled within it, so the pd bench prints the run's length after the PD edge, 400 ns, as t90, and the row fails. With the start-up injector held off (the fault `startup_removed`) every CI corner reads 900 ns after extraction on the run of 1 µs at 1a2b9f5; the run was cut to 500 ns afterwards to hold CI under 60 minutes.

Three decks in `char/` read the block without a row of their own in `signoff/pfbamp_sky130.toml`. `char/split.sp` splits the VDD current into the tail, the bias branches and the current into the input sources, `char/headroom.sp` prints VDS and VDSAT of every cascoded finger, and `char/drive.sp` prints the input and output resistance (see Driving the block). You run them with `signoff sim signoff/char_sky130.toml split --schematic` (or `headroom`, or `drive`).

`tests/test_benches.py` (run by `make unit`) runs each bench on stand-ins of ideal parts, with the kit's tt header that signoff writes, and compares the printed figures with hand values from `tests/cases/benches/`. It covers both signs of the offset and the gain enhancement, a known one-pole GBW, the fixed point of vcm with 20 and 21 steps, a linear, a lagging, a falling and a latching hysteresis stand-in, bias edges that settle, leave and re-enter the band, or stay off, tail currents ending just inside and just outside 90 % and 110 % of the ON value, one-pole and underdamped step responses with known overshoot, rise and settling (settling 19 and 21 ns, overshoot 4.60 % and 5.43 %), a pole pair in the right half-plane, a driver resistance of 1 kΩ into stand-ins with 1 pF or 1 kΩ at each input for the step and hysteresis benches, the scaled input level of the power bench at 1.98 V, and it must refuse a missing cell, a cut-off cell file, a run without a solution, an aborted transient and an output that falls when INP rises wherever a bench can meet them.

The hysteresis bench ramps INP − INN from −100 to +100 mV in 10 µs and back in 10 µs, and compares OUTP − OUTN of the two sweeps every 2 mV. The ramp stands in for a .dc sweep, which under the kit's HSPICE mode fell back to source stepping at every point and took about 70 s a run. The output lags the ramp by about 0.25 mV each way, so a circuit without hysteresis reads about 0.5 mV against the 10 mV row. A latch follows one stable branch up and the other down. On the first sizing, with R2 cut to 4 strips (T = 1.30), the bench read 735 mV of hysteresis at tt, and the least slope of OUTP − OUTN over the input, which the project row hysteresis_slope needs above 0, read −7.8.

The step bench exists because an AC sweep cannot tell a stable loop from an unstable one. A pole pair in the right half-plane has the magnitude response of its mirror in the left, and ngspice linearises about the balanced point either way. The bench steps INP − INN by 2 mV from an ideal source, through `rs` in series with each input (1 mΩ at `rs = 0`), and simulates 25 ns past the edge on a fixed 20 ps step, 5 ns past the 20 ns window of the settling row,, with the last crossing of the 1 % band interpolated between steps. The response is OUTP − OUTN less its value in an operating point at VD = 0, and its final value comes from a second operating point at VD = 2 mV, not from the end of the transient, so a response that drifts or grows is not judged against itself. Times count from the middle of the 10 ps edge. A response still outside 1 % of its final value at the end of the run has not settled, so the bench prints the run's length after the edge, 25 ns, and the settling row fails. The bench refuses a final value that is not positive, a transient that stopped early and a run without an operating point.

## Results after extraction

signoff judges every row on the extracted `pfbamp` (see Extraction), at the nine CI corners and over the 40 samples at tt. After extraction every row of the specification and every project row is met except the GBW row and its input_cm row, which miss at every corner. The tables come from `signoff run signoff/pfbamp_sky130.toml -j 4` (extracted) and `signoff sim signoff/pfbamp_sky130.toml loop ac dc power pd offset hysteresis startup step --schematic --samples 40` (schematic), both at commit 1a2b9f5, and `char/rows_table.py` printed them from the two runs' `spec/values.csv`. The margin is the extracted figure's distance to its limit, negative where the row misses.

| row | limit | schematic, worst | extracted, worst | margin | met |
|---|---|---|---|---|---|
| gain_enhancement | at least 6 dB | 6.664 (ss_low_1v62_0c) | 6.247 (ss_low_1v62_0c) | 0.2466 | yes |
| loop_gain | at most 0.75 | 0.7107 (ff_high_1v98_80c) | 0.6991 (ff_high_1v98_80c) | 0.0509 | yes |
| loop_gain_mc | at most 0.75 | 0.7152 (tt sample 3) | 0.6988 (tt sample 37) | 0.05116 | yes |
| offset_sigma | at most 2.5 mV | 1.252 (tt, sigma of 40 samples) | 1.452 (tt, sigma of 40 samples) | 1.048 | yes |
| offset_3sigma | -7.5 to 7.5 mV | -4.122 (tt, 3sigma of 40 samples) | 4.465 (tt, 3sigma of 40 samples) | 3.035 | yes |
| gbw | at least 2 GHz | 2.257 (fs_high_1v62_80c) | 1.502 (fs_high_1v62_80c) | -0.4982 | no |
| supply_current | at most 1.2 mA | 1.07 (ss_low_1v98_80c) | 0.9956 (ss_low_1v98_80c) | 0.2044 | yes |
| bias_settling | at most 100 ns | 58.25 (slow) | 96.56 (slow) | 3.441 | yes |
| powerdown_current | at most 1 uA | 0.09626 (ff_high_1v98_80c) | 0.09626 (ff_high_1v98_80c) | 0.9037 | yes |
| area | at most 2500 um2 | none, a figure of the layout | 9812 (the bounding box of pfbamp) | -7312 | no (stretch) |
| hysteresis | at most 10 mV | 0.8234 (ff_high_1v98_80c) | 1.036 (ff_high_1v98_80c) | 8.964 | yes |
| hysteresis_mc | at most 10 mV | 0.6696 (tt sample 3) | 0.8447 (tt sample 37) | 9.155 | yes |
| hysteresis_slope | at least 0 | 1.145 (fast) | 1.137 (fast) | 1.137 | yes |
| hysteresis_slope_mc | at least 0 | 1.204 (tt sample 24) | 1.198 (tt sample 19) | 1.198 | yes |
| input_cm_supply | at most 1.2 mA | 1.016 (ss_low_1v98_80c cm_scale=1) | 0.9445 (ss_low_1v98_80c cm_scale=1) | 0.2555 | yes |
| input_cm_gain | at least 6 dB | 6.539 (ss_low_1v62_80c cm_scale=1) | 6.096 (ss_low_1v62_80c cm_scale=1) | 0.09612 | yes |
| input_cm_loop | at most 0.75 | 0.7119 (ff_high_1v98_80c cm_scale=1) | 0.7004 (ff_high_1v98_80c cm_scale=1) | 0.04961 | yes |
| input_cm_gbw | at least 2 GHz | 2.246 (fs_high_1v62_80c cm_scale=1) | 1.493 (fs_high_1v62_80c cm_scale=1) | -0.5066 | no |
| loop_gain_rs | at most 0.75 | 0.7339 (ff_high_1v98_80c rs=25) | 0.7214 (ff_high_1v98_80c rs=25) | 0.02855 | yes |
| loop_gain_rs_mc | at most 0.75 | 0.7417 (tt rs=25 sample 3) | 0.7246 (tt rs=25 sample 37) | 0.02538 | yes |
| hysteresis_rs | at most 10 mV | 1.015 (ff_high_1v98_80c rs=25) | 1.144 (fs_high_1v62_80c rs=25) | 8.856 | yes |
| hysteresis_rs_mc | at most 10 mV | 0.8322 (tt rs=25 sample 3) | 1.039 (tt rs=25 sample 37) | 8.961 | yes |
| hysteresis_slope_rs | at least 0 | 1.08 (fast rs=25) | 1.077 (fast rs=25) | 1.077 | yes |
| hysteresis_slope_rs_mc | at least 0 | 1.147 (tt rs=25 sample 24) | 1.142 (tt rs=25 sample 19) | 1.142 | yes |
| step_overshoot | at most 5 % | 0.000132 (ss_low_1v62_80c rs=0) | 0.004624 (ss_low_1v98_80c rs=0) | 4.995 | yes |
| step_overshoot_mc | at most 5 % | 0.0002104 (tt rs=0 sample 7) | 0.005651 (tt rs=25 sample 22) | 4.994 | yes |
| step_settling | at most 20 ns | 5.894 (ff_high_1v98_80c rs=25) | 8.126 (ff_high_1v98_80c rs=25) | 11.87 | yes |
| step_settling_mc | at most 20 ns | 5.163 (tt rs=25 sample 3) | 7.201 (tt rs=25 sample 37) | 12.8 | yes |
| startup | 0.9 to 1.1 | 1 (tt) | 1 (ss_low_1v98_80c) | 0.09997 | yes |

Each cell of the next table gives the schematic figure and then the extracted one, at each CI corner.

| row | tt | slow | fast | ff_high_1v98_80c | ss_low_1v62_0c | ss_low_1v62_80c | fs_high_1v62_80c | ss_low_1v98_80c | tt_1v62_27c |
|---|---|---|---|---|---|---|---|---|---|
| gain_enhancement | 7.342 / 6.919 | 7.36 / 6.997 | 7.327 / 6.84 | 7.993 / 7.579 | 6.664 / 6.247 | 6.719 / 6.308 | 7.486 / 7.107 | 7.119 / 6.658 | 7.172 / 6.769 |
| loop_gain | 0.6876 / 0.6751 | 0.6857 / 0.6748 | 0.6874 / 0.673 | 0.7107 / 0.6991 | 0.6606 / 0.6477 | 0.6603 / 0.6474 | 0.6905 / 0.6792 | 0.6799 / 0.6661 | 0.6798 / 0.6676 |
| gbw | 2.633 / 1.734 | 2.297 / 1.524 | 3.057 / 1.99 | 2.293 / 1.543 | 3.052 / 1.96 | 3 / 1.927 | 2.257 / 1.502 | 3.064 / 1.966 | 2.612 / 1.72 |
| supply_current | 0.7697 / 0.7224 | 0.6824 / 0.6443 | 0.9342 / 0.8704 | 0.8004 / 0.7591 | 0.7728 / 0.7158 | 0.9041 / 0.8381 | 0.6829 / 0.6448 | 1.07 / 0.9956 | 0.6996 / 0.6551 |
| bias_settling | 43.36 / 66.15 | 58.25 / 96.56 | 33.96 / 48.55 | 39.36 / 55.73 | 52.77 / 91.95 | 51.85 / 91.16 | 54.77 / 85.76 | 43.36 / 64.15 | 50.69 / 84.36 |
| powerdown_current | 0.0004472 / 0.000447 | 0.001212 / 0.001215 | 0.001264 / 0.001264 | 0.09626 / 0.09626 | 3.79e-05 / 3.763e-05 | 0.001212 / 0.001215 | 0.02895 / 0.02895 | 0.0022 / 0.002203 | 0.0002958 / 0.0002956 |

The project rows at each CI corner follow, from the same runs, in four tables: from an ideal source at the fixed input level, at the scaled input level (`cm_scale = 1`), the step rows from an ideal source (`rs = 0`), and the rows with 25 Ω a side (`rs = 25`).

| row | tt | slow | fast | ff_high_1v98_80c | ss_low_1v62_0c | ss_low_1v62_80c | fs_high_1v62_80c | ss_low_1v98_80c | tt_1v62_27c |
|---|---|---|---|---|---|---|---|---|---|
| hysteresis | 0.5382 / 0.7021 | 0.6734 / 0.8742 | 0.6142 / 0.6656 | 0.8234 / 1.036 | 0.4483 / 0.5641 | 0.4153 / 0.5326 | 0.72 / 0.9253 | 0.5009 / 0.6329 | 0.6041 / 0.7785 |
| hysteresis_slope | 1.277 / 1.269 | 1.623 / 1.616 | 1.145 / 1.137 | 1.523 / 1.518 | 1.226 / 1.214 | 1.82 / 1.803 | 1.6 / 1.594 | 1.749 / 1.728 | 1.297 / 1.291 |
| startup | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |

| row | tt | slow | fast | ff_high_1v98_80c | ss_low_1v62_0c | ss_low_1v62_80c | fs_high_1v62_80c | ss_low_1v98_80c | tt_1v62_27c |
|---|---|---|---|---|---|---|---|---|---|
| input_cm_supply | 0.7697 / 0.7224 | 0.7221 / 0.6825 | 0.8786 / 0.8168 | 0.7587 / 0.7186 | 0.8266 / 0.767 | 0.9514 / 0.8824 | 0.7226 / 0.6828 | 1.016 / 0.9445 | 0.7466 / 0.7003 |
| input_cm_gain | 7.342 / 6.919 | 7.252 / 6.871 | 7.36 / 6.873 | 8.045 / 7.631 | 6.596 / 6.165 | 6.539 / 6.096 | 7.368 / 6.969 | 7.172 / 6.719 | 7.112 / 6.699 |
| input_cm_loop | 0.6876 / 0.6751 | 0.6837 / 0.6722 | 0.6883 / 0.6739 | 0.7119 / 0.7004 | 0.6591 / 0.6457 | 0.6559 / 0.6418 | 0.6879 / 0.676 | 0.6812 / 0.6677 | 0.6787 / 0.6663 |
| input_cm_gbw | 2.633 / 1.734 | 2.287 / 1.516 | 3.065 / 1.995 | 2.3 / 1.548 | 3.041 / 1.952 | 2.98 / 1.912 | 2.246 / 1.493 | 3.074 / 1.974 | 2.603 / 1.714 |

| row | tt | slow | fast | ff_high_1v98_80c | ss_low_1v62_0c | ss_low_1v62_80c | fs_high_1v62_80c | ss_low_1v98_80c | tt_1v62_27c |
|---|---|---|---|---|---|---|---|---|---|
| step_overshoot | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0.000132 / 0 | 0 / 0 | 4.083e-05 / 0.004624 | 0 / 0 |
| step_settling | 4.141 / 5.866 | 4.71 / 6.68 | 3.564 / 5.053 | 5.294 / 7.365 | 3.174 / 4.6 | 3.226 / 4.676 | 4.898 / 6.912 | 3.444 / 4.963 | 4.032 / 5.722 |

| row | tt | slow | fast | ff_high_1v98_80c | ss_low_1v62_0c | ss_low_1v62_80c | fs_high_1v62_80c | ss_low_1v98_80c | tt_1v62_27c |
|---|---|---|---|---|---|---|---|---|---|
| loop_gain_rs | 0.7135 / 0.6999 | 0.7082 / 0.6965 | 0.7175 / 0.7017 | 0.7339 / 0.7214 | 0.6898 / 0.6756 | 0.6888 / 0.6746 | 0.7131 / 0.701 | 0.7092 / 0.694 | 0.7054 / 0.6922 |
| hysteresis_rs | 0.655 / 0.8363 | 0.8182 / 1.074 | 0.7081 / 0.7456 | 1.015 / 1.139 | 0.5854 / 0.7412 | 0.5223 / 0.6476 | 0.878 / 1.144 | 0.5845 / 0.7471 | 0.7747 / 0.8515 |
| hysteresis_slope_rs | 1.214 / 1.213 | 1.556 / 1.553 | 1.08 / 1.077 | 1.457 / 1.456 | 1.159 / 1.152 | 1.723 / 1.714 | 1.533 / 1.532 | 1.65 / 1.637 | 1.235 / 1.233 |
| step_overshoot | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 6.22e-05 / 0 | 0 / 0 | 0 / 0.004413 | 0 / 0 |
| step_settling | 4.642 / 6.507 | 5.198 / 7.311 | 4.072 / 5.695 | 5.894 / 8.126 | 3.587 / 5.135 | 3.635 / 5.207 | 5.412 / 7.573 | 3.914 / 5.566 | 4.505 / 6.33 |

Extraction lowers T by 0.011 to 0.014 at the CI corners, about the −0.012 at tt that the chooser now holds (see `doc/design-method.md`). The gain enhancement falls by 0.36 to 0.49 dB with it, and its least value, 6.25 dB at ss with low passives, 1.62 V, 0 °C, keeps 0.25 dB. GBW falls by about a third at every corner, to 1.50 GHz at its worst. bias_settling rises from 58 to 97 ns at slow, 3.4 ns inside its row. `bias_cgm` carries 341.5 fF of wiring after extraction, and the hand estimate of t90 (see Hand checks) is set by the charging of the bias nodes. The supply current falls by 5 to 8 %. R0's strips take the heads' contact resistance in Magic's extraction as RL's do (see Extracted core), and a constant-gm current goes as 1/R0², but R0 itself was not measured.

The chooser's two-node model predicts T at each corner from `design/sky130/core.csv`, and the loop bench measures it on the schematic and on the extracted block.

| corner | T by the chooser's model | T, schematic | T, extracted |
|---|---|---|---|
| tt | 0.6876 | 0.6876 | 0.6751 |
| slow | 0.6819 | 0.6857 | 0.6748 |
| fast | 0.688 | 0.6874 | 0.673 |
| ff_high_1v98_80c | 0.7112 | 0.7107 | 0.6991 |
| ss_low_1v62_0c | 0.6589 | 0.6606 | 0.6477 |
| ss_low_1v62_80c | 0.6553 | 0.6603 | 0.6474 |
| fs_high_1v62_80c | 0.6874 | 0.6905 | 0.6792 |
| ss_low_1v98_80c | 0.6804 | 0.6799 | 0.6661 |
| tt_1v62_27c | 0.6777 | 0.6798 | 0.6676 |

The model agrees with the schematic within 0.8 % at every CI corner. The extracted T lies 1.6 to 2.1 % under the schematic's.

## Results

These figures come from `make corners KIT=sky130` (`signoff run signoff/pfbamp_sky130.toml -D grid=full`) at commit 0715790, on the schematic. `doc/corners-sky130.md` gives every row's worst corner over all 77, with its margin. Every row was met on the schematic, and each stays open only because `pfbamp` has no layout to extract. The figures per corner are the values that the benches printed in `build/signoff/pfbamp_sky130/spec/BENCH/CORNER/`.

| row | limit | tt | slow | fast | worst of 77 corners |
|---|---|---|---|---|---|
| gain_enhancement | at least 6 dB | 6.98 dB | 7.00 dB | 6.97 dB | 6.35 dB, ss with low passives, 1.62 V, 0 °C |
| loop_gain | at most 0.75 | 0.671 | 0.669 | 0.671 | 0.694, ff with high passives, 1.98 V, 80 °C |
| gbw | at least 2 GHz | 2.62 GHz | 2.28 GHz | 3.05 GHz | 2.24 GHz, fs with high passives, 1.62 V, 80 °C |
| supply_current | at most 1.2 mA | 0.770 mA | 0.684 mA | 0.932 mA | 1.069 mA, ss with low passives, 1.98 V, 80 °C |
| bias_settling | at most 100 ns | 43.2 ns | 57.4 ns | 34.0 ns | 57.4 ns, slow |
| powerdown_current | at most 1 µA | 0.45 nA | 1.2 nA | 1.3 nA | 96 nA, ff, 1.98 V, 80 °C |
| input_cm_gain, scaled level | at least 6 dB | 6.98 dB | 6.90 dB | 7.00 dB | 6.23 dB, ss with low passives, 1.62 V, 80 °C |
| input_cm_loop, scaled level | at most 0.75 | 0.671 | 0.668 | 0.672 | 0.695, ff with high passives, 1.98 V, 80 °C |
| input_cm_gbw, scaled level | at least 2 GHz | 2.62 GHz | 2.27 GHz | 3.06 GHz | 2.23 GHz, fs with high passives, 1.62 V, 80 °C |
| input_cm_supply, scaled level | at most 1.2 mA | 0.770 mA | 0.723 mA | 0.878 mA | 1.069 mA at the fixed level |
| loop_gain_rs, 25 Ω | at most 0.75 | 0.697 | 0.692 | 0.701 | 0.717, ff with high passives, 1.98 V, 80 °C |
| hysteresis | at most 10 mV | 0.44 mV | 0.50 mV | 0.38 mV | 0.62 mV, ff with high passives, 1.98 V, 80 °C |
| hysteresis_rs, 25 Ω | at most 10 mV | 0.53 mV | 0.58 mV | 0.47 mV | 0.74 mV, ff with high passives, 1.98 V, 80 °C |
| hysteresis_slope | above 0 | 1.33 | 1.69 | 1.19 | 1.08, ff with high passives, 1.98 V, 0 °C |
| hysteresis_slope_rs, 25 Ω | above 0 | 1.27 | 1.62 | 1.13 | 1.04, ff with high passives, 1.98 V, 0 °C |
| step_overshoot, 0 and 25 Ω | at most 5 % | 0 and 0 % | 0.0001 % | 0.0002 % | 0.009 %, tt, 1.62 V, 27 °C, 25 Ω |
| step_settling, 0 Ω | at most 20 ns | 4.00 ns | 4.56 ns | 3.43 ns | |
| step_settling, 25 Ω | at most 20 ns | 4.45 ns | 5.00 ns | 3.89 ns | 5.63 ns, ff with high passives, 1.98 V, 80 °C |
| startup | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 at every corner |

Beside the rows, the benches printed these figures at tt, slow and fast.

| figure | tt | slow | fast |
|---|---|---|---|
| H_DC of `pfbamp` (dc.h_dc) | 14.20 | 14.07 | 14.19 |
| A_DC of `amp_open` (dc.a_dc) | 6.35 | 6.29 | 6.36 |
| f−3dB with 50 fF (ac.f3db_mhz) | 184 MHz | 162 MHz | 215 MHz |
| step rise, 10 to 90 %, 0 and 25 Ω (step.rise_ns) | 1.89, 2.11 ns | 2.15, 2.36 ns | 1.62, 1.84 ns |
| tail replica, ON (pd.ion_ua, a tenth of the tail) | 62.7 µA | 61.6 µA | 69.3 µA |
| start-up after a 10 ns ramp, 10 µs ramp and from rest (startup.t_on_us) | 0.050, 7.70, 0.039 µs | 0.063, 8.29, 0.055 µs | 0.039, 7.14, 0.032 µs |

The start-up times count from the start of each ramp, so the 10 µs ramp reaches its ON current before the ramp has ended. The step's overshoot is a numerical ripple of at most 0.009 %, and the settling takes about ln(100)/ln(9) of the rise, as for a single pole. 25 Ω of source resistance slows the rise by 10 to 14 %.

The 40 Monte Carlo samples run at tt with signoff's fixed seeds.

| row | limit | result over 40 samples |
|---|---|---|
| loop_gain_mc | at most 0.75 in each | 0.640 to 0.687, mean 0.672, sigma 0.0110 |
| loop_gain_rs_mc, 25 Ω | at most 0.75 in each | 0.665 to 0.713, mean 0.697, sigma 0.0112 |
| offset_sigma | sigma at most 2.5 mV | 1.390 mV |
| offset_3sigma | mean ± 3 sigma within ±7.5 mV | −4.63 to 3.71 mV (mean −0.46 mV, samples from −2.85 to 3.38 mV) |
| hysteresis_mc and hysteresis_rs_mc | at most 10 mV in each | 0.34 to 0.50 mV, and 0.41 to 0.61 mV with 25 Ω |
| hysteresis_slope_mc and hysteresis_slope_rs_mc | above 0 in each | 1.24 to 1.34, and 1.18 to 1.28 with 25 Ω |
| step_overshoot_mc | at most 5 % in each | at most 0.0003 % |
| step_settling_mc | at most 20 ns in each | 3.58 to 4.76 ns |

Over 1000 samples T had a mean of 0.6712 and a sigma of 0.0122, and 0.6966 and 0.0126 with 25 Ω, and no sample read above 0.740 (`doc/study-sky130.md`, Driver resistance). The 40 samples are a draw that changes whenever the netlist gains or loses a device, so these figures differ from those of earlier sizings by more than the sizing alone explains.

## Extracted core

signoff judges a row on `pfbamp`, which has no layout yet, so it still simulates the schematic of the whole block. You read the extracted core with `make extracted-core KIT=sky130`, a characterisation and not a sign-off. It runs `signoff/xcore_sky130.toml`, whose benches `loop_x`, `dc_x` and `ac_x` place the extracted `amp_pfb` (and `amp_open`) beside the schematic `bias_cgm`, at the CI corners, and then the same benches on the schematics. The extraction is Magic's with wire resistance (`parasitics = "rc"`).

The table comes from `make extracted-core KIT=sky130 JOBS=2` at commit 2f86500. The limits are at most 0.75 for T, at least 6 dB for the gain enhancement and at least 2 GHz for GBW.

| corner | T, schematic | T, extracted | gain enhancement, schematic (dB) | gain enhancement, extracted (dB) | GBW, schematic (GHz) | GBW, extracted (GHz) |
|---|---|---|---|---|---|---|
| tt | 0.6714 | 0.6866 | 6.98 | 7.34 | 2.630 | 1.771 |
| slow | 0.6695 | 0.6814 | 7.00 | 7.30 | 2.291 | 1.548 |
| fast | 0.6713 | 0.6892 | 6.97 | 7.38 | 3.057 | 2.044 |
| ff_high_1v98_80c | 0.6940 | 0.7077 | 7.58 | 7.93 | 2.286 | 1.568 |
| ss_low_1v62_0c | 0.6451 | 0.6617 | 6.35 | 6.71 | 3.053 | 2.013 |
| ss_low_1v62_80c | 0.6447 | 0.6573 | 6.40 | 6.71 | 3.000 | 1.971 |
| fs_high_1v62_80c | 0.6742 | 0.6863 | 7.12 | 7.42 | 2.251 | 1.526 |
| ss_low_1v98_80c | 0.6640 | 0.6791 | 6.77 | 7.11 | 3.063 | 2.016 |
| tt_1v62_27c | 0.6637 | 0.6782 | 6.82 | 7.17 | 2.608 | 1.756 |

The extracted core meets the loop-gain row at all nine CI corners (0.657 to 0.708) and the gain row with room (6.71 dB at worst). It meets the GBW row at fast and at ss with low passives and 1.62 V at 0 °C or 1.98 V at 80 °C (2.01 to 2.04 GHz), and misses it at the other six (1.53 to 1.97 GHz). The schematic reads 0.4 % more GBW at tt than with the interleaved row (2.630 against 2.620 GHz), because the groups of R2 now sit in the middle of its chain, and the kit's strip model carries capacitance to the substrate.

Standing each resistor in a row of its own made the difference. With one interleaved row of 62 strips, 191.5 µm long, each resistor's strips were spread over the whole row, so its series links were long metal-2 tracks. In rows, each link is a metal-1 bridge between neighbouring heads.

| figure | one interleaved row, 9643615 | rows, 2f86500 and d3ccb27 |
|---|---|---|
| T at tt | 0.7663 | 0.6866 |
| T at slow | 0.7481 | 0.6814 |
| GBW at tt | 1.188 GHz | 1.771 GHz |
| GBW at slow | 1.042 GHz | 1.548 GHz |
| wiring of the 42 inner nodes in `amp_pfb` | 295.5 fF | 103.9 fF |
| of that, to VSS | 162.2 fF | 49.3 fF |
| wiring of XP and OUTP in `amp_pfb` | 47.8 and 55.4 fF | 33.4 and 46.1 fF |
| wiring of all nets in `amp_pfb` | 571.0 fF | 346.9 fF |
| size of `amp_core` | 191.54 × 109.035 µm | 63.02 × 105.755 µm |

T and GBW at 9643615 come from `signoff sim signoff/xcore_sky130.toml ac_x loop_x --corner tt,slow --samples 0 -j 2`, one thread a run, and at 2f86500 from the table above. The wiring comes from `make wiring KIT=sky130`, at d3ccb27 and on the layout of 9643615 with `char/wiring.py` and the `Makefile` of d3ccb27, since 9643615 could not yet add up the inner nodes.

- **Resistance.** With one interleaved row, wire resistance and Magic's contact resistance of the strip heads raised RL, R1 and R2 by 9, 11 and 6 % (a scratch reduction of the resistor network of the extracted `amp_pfb` at 29a626f, with 258 Ω a strip), so T rose from 0.671 to 0.766 at tt. In rows, every link is a bridge on metal 1 instead of two stubs, two vias and a track, and T at tt lies 0.015 above the schematic. R0 stays a schematic in this run. Its strips take the same heads, so the extracted bias will pull gm back by part of that.
- **Capacitance.** At 9643615, copies of the run folder of `ac_x` at tt with C elements taken out by net read 1.19 GHz as extracted, 1.29 GHz without those on the inner nodes of RL (98 fF), 1.25 GHz without those of R1 (75 fF), 1.63 GHz without those of R2 (170 fF) and 1.75 GHz without all 42 (296 fF). R2's inner nodes weigh most, since R2 joins the gate to the output in phase with it. These runs edited copies of the run folder by hand and are not part of the project. The rest of the way to 2.63 GHz lies in the wiring of XP and OUTP and in the devices themselves: the extracted fingers carry their drain and source areas (`ad`, `as`, `pd`, `ps`), and the schematic's do not, so only the extraction has their junction capacitance.

`make wiring KIT=sky130` extracts the three cells and sums the wiring capacitance of the signal nets and of the inner nodes of the strips with `char/wiring.py`. An inner node is a net that is no port and reaches only the two ends of strips, 42 of them in `amp_core` and `amp_pfb`. In `amp_open` the open ends FP and FN count among them too, which makes 44. The figures are in fF, at commit d3ccb27.

| cell | XP | XN | OUTP | OUTN | XP to XN | OUTP to OUTN | inner nodes | all nets |
|---|---|---|---|---|---|---|---|---|
| `amp_core` | 32.8 | 31.1 | 39.3 | 38.1 | 1.2 | 0.7 | 101.4 | 340.5 |
| `amp_pfb` | 33.4 | 31.9 | 46.1 | 43.7 | 1.2 | 0.7 | 103.9 | 346.9 |
| `amp_open` | 32.8 | 31.1 | 39.3 | 38.1 | 1.2 | 0.7 | 103.7 | 340.5 |

In `amp_pfb`, XP's largest partner is the pair's source TAIL (12.0 fF), then VSS and OUTN (9.0 and 5.7 fF), and 3.7 fF goes to the inner nodes. OUTP sends 24.3 fF to TAIL, between the pair's drain and source columns. The sum over all C elements of `amp_pfb` from `char/wiring.py` (346.891 fF) equals signoff's own figure `amp_pfb.wiring_fF` (346.9 fF, `signoff run signoff/pfbamp_sky130.toml --only drc,lvs,pex,lef` at d3ccb27), which is the second computation behind this figure.

What is left is for issue 18: the finger columns of the pair, whose drains couple to TAIL, schematic views that carry the fingers' diffusion areas, and a sizing that holds GBW with the extracted values.

## Hand checks

Each kind of figure that signoff does not re-simulate in another way is compared once with a hand calculation. The decks are in `tests/cases/spice/`, and `make hand-checks` runs them at tt on the schematic and fails when a comparison misses its tolerance. The table comes from `make hand-checks` at commit 1a2b9f5 with R2 of 14.5 strips; the bench figures for T, GBW and offset sigma are those of `signoff sim signoff/pfbamp_sky130.toml loop ac offset --schematic --samples 40` at that commit, and the idd, tail current and t90 rows those of `hand_bias.sp` at ca30fd3, whose bias has not changed.

| figure | bench at tt | by hand | deck | tolerance |
|---|---|---|---|---|
| T | 0.6876 (loop.abeta) | 0.6900, gm·(RL ∥ ro)·R1/(RL ∥ ro + R1 + R2) from the pair's operating point | `hand_pair_op.sp` | 2 % |
| GBW | 2.633 GHz (ac.gbw_ghz) | 2.727 GHz, the two-node model of `tuspa design` with the pair's and the strips' capacitance | `hand_pair_op.sp` | 15 % |
| offset sigma | 1.252 mV over 40 samples | 1.407 mV, Pelgrom's law with the kit's VT and resistor mismatch terms, times the thesis's offset factor (3.67) | `hand_offset.sp` | 25 % |
| idd | 0.7697 mA (power.idd_ma) | 0.7697 mA as the sum of the branch currents, 0.7721 mA from the design's ratios | `hand_bias.sp` | 0.1 % and 2 % |
| tail current | 62.69 µA (pd.ion_ua) | 62.69 µA, a tenth of the tail's 626.9 µA | `hand_bias.sp` | 2 % |
| t90 | 43.2 ns (pd.t90_ns) | 38.9 ns, the start-up phases as C·ΔV/I | `hand_bias.sp` | 40 % |
| growth of T with Rs | 0.02592 at 25 Ω and 0.05160 at 50 Ω (loop.abeta with `--rs`, less T at 0 Ω) | 0.02592 and 0.05160, T(0)·(R1 + Rs)/R1·Σ/(Σ + Rs) − T(0) with Σ = RL' + R1 + R2 | `tests/hand_rs.py` | 25 % |
| step rise | 1.958 ns (step.rise_ns) | 1.968 ns, 0.35 / f−3dB of the ac bench (177.9 MHz) | `tests/hand_step.py` | 35 % |

The T model takes ro from the pair's gds, and leaving ro out would put it 9 % high. The GBW model gives 5 % more without the strips' capacitance, and 49 % more with Cgd taken to ground instead of to the opposite output, so its tolerance catches a Miller term of the wrong sense. The strips' capacitance counts every strip used, the parallel groups of R1 and R2 among them, split evenly between the two ends of each resistor.

The offset deck also shifts the VT of every A finger by 2 mV and finds the offset moving by 1.095 times that, against 1.103 from the thesis's factor (1 + R1/R2)·gm·R2/(1 + gm·R2), and it lengthens one RL by 1 % and finds 0.572 mV against 0.574 mV by hand. Both have the right sign. By Pelgrom's law one finger of 6/0.25 µm has a VT sigma of 3.56 mV, and one strip a resistance sigma of 1.77 %. The pair gives 1.24 mV of the input-referred sigma, the loads 0.65 mV, and R1 against R2 almost nothing. A group of n strips in parallel carries 1/n³ of one strip's variance.

In the t90 estimate the start-up lifts SU in 2.4 ns and pulls PG down in 6.8 ns, and then MP1, MP3 and MP4 charge NG (17.6 ns), NCAS (29.7 ns to 90 %) and NBIAS (5.7 ns) side by side. NCAS, with 464 fF and the 15.6 µA of MP3, sets the pace. The estimate comes out 10 % under the bench, because the currents are taken at their ON values while the nodes are still charging. A time constant of a factor of 2 either way would fail the 40 % tolerance.

The deck also fails when a tail finger's VDS is under its VDSAT at tt.

`tests/hand_rs.py` runs the loop bench at tt through `signoff sim` on a copy of `signoff/pfbamp_sky130.toml` in `build/hand/rs/`, to which it adds the benches `loop_rs25` and `loop_rs50` with `--rs 25` and `--rs 50`. It takes RL' from the `r_out_ohm` column of `design/sky130/core.csv` and R1 and R2 from `design/sky130/feedback.toml`. A source resistance that the bench left out of R1, or counted twice, would miss the 25 % tolerance. Its parsing is tested by `tests/test_hand_rs.py` on the run folders of `tests/cases/hand_rs/`.

The T, GBW and offset figures come from the decks of `make hand-checks` at commit 0715790 and later, with the bench figures of `make corners` at 0715790 typed into them. The idd, tail current and t90 rows come from `make hand-checks` at commit ca30fd3 with the bench figures of b39c3e7, which the bias has kept since (0.769681 mA, 62.6894 µA and 43.16 ns at 0715790). The row of T against Rs comes from `python3 tests/hand_rs.py` at 0715790.

The step's rise time is compared with the ac bench's bandwidth by `tests/hand_step.py`, which runs both benches at tt with `signoff sim` into `build/hand/step` and `build/hand/ac` and reads their run logs. The closed loop behaves as a single pole, so 0.35/f−3dB stands in for the rise. A second pole would keep the product between 0.32 and 0.35 up to 25 % overshoot, while a rise off by a factor of 2 lands far outside 35 %. It gave 1.888 ns against 1.897 ns (a ratio of 0.995) from `python3 tests/hand_step.py`, the last step of `make hand-checks`, on the views of 0715790.

## What is open

After extraction the GBW row misses at every CI corner, from 1.50 to 1.99 GHz, and input_cm_gbw likewise. Three layouts of the array were tried for GBW (see Extracted core), and what is left is the capacitance of the devices themselves, with the junction capacitance that the schematic views and the chooser lack. The pair, R1, R2 and the tail must therefore be sized again with the extracted capacitances,. R2 was chosen again with the shift of T that extraction brings, which brought the gain row back, but `core.csv` itself still comes from the schematic. The core's VSS reaches the bias through a single stub route (see Top cell layout), and the resistors of `amp_res` are matched along their rows only (review row 37). The step rows have no planted fault on SKY130, because the block has no neutralising capacitor to enlarge, and the fault `neutralisation_large` waits for the SG13G2 block. `signoff/pending` lists every open item with its figure.
