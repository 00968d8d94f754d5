# pfbamp on SKY130

`pfbamp` is the differential amplifier with resistive positive feedback of the thesis "Circuit Solutions to Compensate for Device Degradation in Analog Design in Scaled Technologies", section 4.1, with its constant-gm bias. An NMOS pair drives two load resistors RL. R1 joins each input pin to its pair gate (XP, XN), and R2 joins each gate to the output that moves in phase with it, so the feedback around the pair is positive and raises the differential gain above that of the open core. The loop gain at DC, T = gm·(RL ∥ ro)·R1/(RL ∥ ro + R1 + R2), is held near 0.71, below the 0.75 row and far from the latch at 1.

On SKY130 the block exists as a schematic only. Its SPICE views are built by `tuspa build` from the descriptions in `block/sky130/`, and every row of the specification, and every project row that has a bench, is met on the schematic at the three CI corners and over 40 mismatch samples. signoff judges the rows after extraction, so they stay open in `signoff/pending` until the layout is drawn (issue 7).

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | input | differential input, at 1.367 V common mode |
| OUTP, OUTN | output | differential output, OUTP rises when INP rises |
| PD | input | power-down, asserted high |
| VDD | supply | 1.8 V, from 1.62 to 1.98 V |
| VSS | supply | ground |

Drive the inputs from a low-resistance source. A driver resistance adds to R1 and raises T, and the largest resistance that the design holds is not chosen yet (`tuspa:case:driver_resistance` in `signoff/pending`).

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
| pair, A and B | `pair_abba`, nfet_01v8 | 20 fingers of 6/0.25 µm each, 5 rows of `D A B B A D` | 356 µA and gm = 6.7 mS per device |
| RL | `res_array`, res_high_po | 4 strips of 2.85/1.04 µm a side | 1047 Ω |
| R1 | same array | 2 strips a side | 523 Ω |
| R2 | same array | 12 strips a side | 3140 Ω |
| tail | `mirror_cascode`, nfet_01v8 | `D O O O O O R O O O O O D`, 4/0.5 µm | 10 × the bias's reference |
| header | pfet_01v8 | 8 fingers of 5/0.15 µm | on while PD is low |

RL, R1 and R2 are strips of one array of 40 (`d F G F G P N ... d`), in which every resistor has its centroid at the middle. One strip is 261.7 Ω at tt, 27 °C. The array's rule of one centroid allows even strip counts only, which is why RL has 4 strips and not 3.

The header carries the common-mode current of both loads, about 0.7 mA, and drops 60 mV at tt. It is off in power-down, so that no current flows from VDD through RL, R2 and R1 into an input held at its common mode.

## Bias

The bias is a beta multiplier. MN1 and MN2 share the gate NG, MN2 is K = 11 times MN1 and has R0 at its source, and the PMOS mirror MP1 and MP2 forces equal currents into both. The loop settles where gm of MN1 is set by R0, about 71 µA at tt. MN1's fingers have the W/L of a pair finger (24) and carry the current of a pair finger, so the pair's gm follows 1/R0 and gm·RL follows RL/R0, a ratio of strips.

| device | kind | size | function |
|---|---|---|---|
| MN1 | nfet_01v8 | 4 × 12/0.5 µm | gm device, with its gate on NG |
| MN2 | nfet_01v8 | 44 × 12/0.5 µm | K = 11, source on R0 |
| R0 | res_high_po | 5 strips of 2.85/1.04 µm | 1308 Ω at tt |
| MC1, MC2 | nfet_01v8 | 2 × 5/0.15 µm each | cascodes of MN1 and MN2, gates on NCAS |
| MP1, MP2, MP4 | pfet_01v8 | 8 × 8/2 µm each | mirror; MP2 is the diode on PG, MP4 feeds NBIAS |
| MP3 | pfet_01v8 | 2 × 8/2 µm | a quarter of the current, into MCAS |
| MCAS | nfet_01v8 | 1 × 1/2 µm | diode that sets NCAS |
| su_pull | pfet_01v8 | 0.42/8 µm | weak pull-up of SU while PD is low |
| su_sense | nfet_01v8 | 4/0.15 µm | pulls SU low once NG has risen |
| su_inject | nfet_01v8 | 1/0.5 µm | pulls PG low while SU is high |
| pd_ng, pd_nbias, pd_ncas, pd_su | nfet_01v8 | 1/0.15 µm | hold NG, NBIAS, NCAS and SU at VSS while PD is high |
| pd_pg | pfet_01v8 | 1/0.15 µm | holds PG at VDD while PD is high |
| inv_p, inv_n | pfet_01v8, nfet_01v8 | 1/0.15 and 0.5/0.15 µm | PD inverter to PDB |

The start-up needs no supply edge. While NG is low, su_pull lifts SU, and su_inject pulls PG down until the loop conducts and su_sense, gated by NG, pulls SU back to about 18 mV. With PD high every bias node is held at its zero-current state and su_pull is off, so the start-up draws nothing.

A probe deck of the operating point, run outside the project at the three CI corners on the views of commit 24fda39 and not committed, found the tail's cascode saturated at each with the inputs at 1.376 V, the common mode of the first sizing. At slow it had 0.22 V against a saturation voltage of 0.20 V. MCAS sets NCAS at 1.15 V at tt, which leaves about 0.27 V across each of the bottom and the cascode fingers of the tail with the inputs at 1.367 V (`make hand-checks`). The same probe found 66 mV across MC2 at slow, against a saturation voltage of 124 mV, because the PMOS diode takes 1.22 V of the 1.62 V supply. The bias current is still set by the beta multiplier there, and the rows hold.

## Input common mode

The inputs sit at the closed-loop output common mode at nominal supply, so that no DC current flows through R1 and R2 (the thesis, section 4.1.4.2, equations (4.4) and (4.5)). `benches/vcm.sp` holds both inputs at one level, sets that level to the mean of OUTP and OUTN, and repeats until the two agree within 1 µV. You run it with

```sh
signoff sim signoff/pfbamp_sky130.toml vcm --schematic --samples 0
```

| corner | output common mode with the inputs at it | current through each R1 there |
|---|---|---|
| tt, 1.8 V | 1.3667 V | 23 pA |
| slow, 1.62 V | 1.1377 V | 12 pA |
| fast, 1.98 V | 1.5690 V | −35 pA |

These come from that command at commit 24fda39, which holds the final sizing. At tt it gave 1.3667 V, so every bench and the loop bench (`--vcm 1.367`) hold the inputs at 1.367 V. At the other corners the same fixed input level is used, and the difference to the output common mode drives a current through R1 and R2. At fast the outputs sit about 0.2 V above the inputs, so about 55 µA per side flows from VDD into the input sources, and the row supply_current carries it.

## Benches

| bench | deck | prints | what it does |
|---|---|---|---|
| vcm | `benches/vcm.sp` | `vcm_v`, `ir1_ua` | finds the input common mode (no row) |
| dc | `benches/dc.sp` | `h_dc`, `a_dc`, `gain_enh_db` | slopes of OUTP − OUTN over ±1 mV for `pfbamp` and for `amp_open` with its own `bias_cgm`, in one deck |
| loop | `benches/loop.py` | `abeta` | T from two opposite injections at the pair's rewired gates |
| ac | `benches/ac.sp` | `gbw_ghz`, `f3db_mhz` | H_DC × f−3dB of OUTP − OUTN with 50 fF from each output to VSS |
| offset | `benches/offset.sp` | `vos_mv` | a servo of gain 10⁴ drives INP − INN until OUTP = OUTN |
| power | `benches/power.sp` | `idd_ma` | VDD current with PD low and the inputs at 1.367 V |
| pd | `benches/pd.sp` | `ipd_ua`, `ion_ua`, `t90_ns` | VDD current with PD high; time from PD falling to the last entry of the tail current into 90 % to 110 % of its ON value |
| hysteresis | `benches/hysteresis.sp` | `hyst_mv`, `least_gain` | INP − INN ramped from −100 to +100 mV and back, 10 µs each way, read every 2 mV |
| startup | `benches/startup.sp` | `ion_ratio` (three), `t_on_us` | three copies with PD low: VDD ramps of 10 ns and 10 µs, and VDD steady from the zero-current state |

The tail current of the pd and startup benches is read on a replica of one output unit of the tail mirror (2 bottom and 2 cascode fingers of 4/0.5 µm, a tenth of the tail), whose gates follow NBIAS and NCAS through ideal buffers and whose drain sits at 0.576 V. The ON value is the replica's current in an operating point of the same netlist with PD low. A current still outside the band at the end of the 2 µs run has not settled within it, so the pd bench prints the run's length after the PD edge, 1900 ns, as t90, and the row fails. With the start-up injector removed (the fault `startup_removed`) every corner reads 1900 ns.

`tests/test_benches.py` (run by `make unit`) runs each bench on stand-ins of ideal parts, with the kit's tt header that signoff writes, and compares the printed figures with hand values from `tests/cases/benches/`. It covers both signs of the offset and the gain enhancement, a known one-pole GBW, the fixed point of vcm with 20 and 21 steps, a linear, a lagging, a falling and a latching hysteresis stand-in, bias edges that settle, leave and re-enter the band, or stay off, tail currents ending just inside and just outside 90 % and 110 % of the ON value, and it must refuse a missing cell, a cut-off cell file, a run without a solution and an aborted transient wherever a bench can meet them.

The hysteresis bench ramps INP − INN from −100 to +100 mV in 10 µs and back in 10 µs, and compares OUTP − OUTN of the two sweeps every 2 mV. The ramp stands in for a .dc sweep, which under the kit's HSPICE mode fell back to source stepping at every point and took about 70 s a run. The output lags the ramp by about 0.25 mV each way, so a circuit without hysteresis reads about 0.5 mV against the 10 mV row. A latch follows one stable branch up and the other down. With R2 cut to 4 strips (T = 1.30) the bench read 735 mV of hysteresis at tt, and the least slope of OUTP − OUTN over the input, which the project row hysteresis_slope needs above 0, read −7.8.

## Results

These figures come from `signoff run signoff/pfbamp_sky130.toml` at commit c02730e, on the schematic. The verdict was `SIGNOFF OPEN`: every row below was met on the schematic, and each stays open only because `pfbamp` has no layout to extract. The faults check caught all six planted faults. The figures per corner are the values that the benches printed in `build/signoff/pfbamp_sky130/spec/BENCH/CORNER/`.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| gain_enhancement | dc.gain_enh_db | at least 6 dB | 7.88 dB | 7.82 dB | 7.89 dB |
| loop_gain | loop.abeta | at most 0.75 | 0.712 | 0.707 | 0.712 |
| gbw | ac.gbw_ghz | at least 2 GHz | 2.94 GHz | 2.57 GHz | 3.40 GHz |
| supply_current | power.idd_ma | at most 1.2 mA | 0.945 mA | 0.837 mA | 1.145 mA |
| bias_settling | pd.t90_ns | at most 100 ns | 38.4 ns | 52.2 ns | 29.0 ns |
| powerdown_current | pd.ipd_ua | at most 1 µA | 0.46 nA | 1.23 nA | 1.29 nA |
| hysteresis (project) | hysteresis.hyst_mv | at most 10 mV | 0.46 mV | 0.51 mV | 0.40 mV |
| hysteresis_slope (project) | hysteresis.least_gain | above 0 | 1.26 | 1.59 | 1.13 |
| startup (project) | startup.ion_ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 |

Beside the rows, the benches printed these figures.

| figure | tt | slow | fast |
|---|---|---|---|
| H_DC of `pfbamp` (dc.h_dc) | 15.52 | 15.19 | 15.56 |
| A_DC of `amp_open` (dc.a_dc) | 6.26 | 6.17 | 6.28 |
| f−3dB with 50 fF (ac.f3db_mhz) | 189 MHz | 169 MHz | 219 MHz |
| tail replica, ON (pd.ion_ua, a tenth of the tail) | 71.2 µA | 69.5 µA | 78.9 µA |
| start-up after a 10 ns ramp, 10 µs ramp and from rest (startup.t_on_us) | 0.043, 7.87, 0.036 µs | 0.053, 8.49, 0.049 µs | 0.036, 7.29, 0.027 µs |

The start-up times count from the start of each ramp, so the 10 µs ramp reaches its ON current before the ramp has ended, and every copy's current lies within 0.0001 % of its ON value 2 µs after it.

The 40 Monte Carlo samples run at tt with signoff's fixed seeds.

| row | figure | limit | result over 40 samples |
|---|---|---|---|
| loop_gain_mc | loop.abeta | at most 0.75 in each | 0.680 to 0.732, mean 0.711, sigma 0.0124 |
| offset_sigma | offset.vos_mv | sigma at most 2.5 mV | 1.485 mV |
| offset_3sigma | offset.vos_mv | mean ± 3 sigma within ±7.5 mV | −4.84 to 4.08 mV (mean −0.38 mV, samples from −3.50 to 3.16 mV) |
| hysteresis_mc (project) | hysteresis.hyst_mv | at most 10 mV in each | 0.36 to 0.55 mV |
| hysteresis_slope_mc (project) | hysteresis.least_gain | above 0 in each | 1.17 to 1.28 |

The first sizing (commit e031796, MCAS of 1/4 µm and 4 PMOS fingers a mirror device) also met every row, with T from 0.689 to 0.709 at the corners and a sigma of 0.0133 over the samples, but its tail's cascode worked in triode. The design review (`doc/design_review.rst`, change 13) gives both sets of figures.

## Hand checks

Each kind of figure that signoff does not re-simulate in another way is compared once with a hand calculation. The decks are in `tests/cases/spice/`, and `make hand-checks` runs them at tt and fails when a comparison misses its tolerance.

| figure | bench at tt | by hand | deck | tolerance |
|---|---|---|---|---|
| T | 0.7117 (loop.abeta) | 0.7146, gm·(RL ∥ ro)·R1/(RL ∥ ro + R1 + R2) from the pair's operating point | `hand_pair_op.sp` | 2 % |
| GBW | 2.940 GHz (ac.gbw_ghz) | 3.043 GHz, the two-node model of `tuspa design` with the pair's and the strips' capacitance | `hand_pair_op.sp` | 15 % |
| offset sigma | 1.485 mV over 40 samples | 1.459 mV, Pelgrom's law with the kit's VT and resistor mismatch terms, times the thesis's offset factor (3.67) | `hand_offset.sp` | 25 % |
| idd | 0.9446 mA (power.idd_ma) | 0.9446 mA as the sum of the branch currents, 0.9489 mA from the mirror ratios | `hand_bias.sp` | 0.1 % and 2 % |
| tail current | 71.17 µA (pd.ion_ua) | 71.14 µA, a tenth of the tail's 711.4 µA | `hand_bias.sp` | 2 % |
| t90 | 38.4 ns (pd.t90_ns) | 31.1 ns, the start-up phases as C·ΔV/I | `hand_bias.sp` | 40 % |

The T model takes ro from the pair's gds, and leaving ro out would put it 9 % high. The GBW model gives 7 % more without the strips' capacitance, and 50 % more with Cgd taken to ground instead of to the opposite output, so its tolerance catches a Miller term of the wrong sense.

The offset deck also shifts the VT of every A finger by 2 mV and finds the offset moving by 1.105 times that, against 1.114 from the thesis's factor (1 + R1/R2)·gm·R2/(1 + gm·R2), and it lengthens one RL by 1 % and finds 0.592 mV against 0.593 mV by hand. Both have the right sign. By Pelgrom's law one finger of 6/0.25 µm has a VT sigma of 3.56 mV, and one strip a resistance sigma of 1.77 %. The pair gives 1.26 mV of the input-referred sigma, the loads 0.74 mV, and R1 against R2 almost nothing.

In the t90 estimate the start-up lifts SU in 2.7 ns and pulls PG down in 9.6 ns, and then MP1, MP3 and MP4 charge NG (8.5 ns), NCAS (18.8 ns to 90 %) and NBIAS (3.5 ns) side by side. NCAS, with 322 fF and the 17.7 µA of MP3, sets the pace. The estimate comes out 19 % under the bench, because the currents are taken at their ON values while the nodes are still charging. A time constant of a factor of 2 either way would fail the 40 % tolerance.

The deck also fails when a tail finger's VDS is under its VDSAT at tt. The bottom fingers have 0.276 V against 0.166 V, and the cascode fingers 0.269 V against 0.169 V.

These figures come from `make hand-checks` at commit c02730e plus the updated bench figures in the decks.

## What is open

Every row above is open in `signoff/pending` until `pfbamp` has a layout and signoff can judge it after extraction (issue 7). The rows with a driver resistance (loop_gain_rs and the hysteresis rows with Rs,max) and the input common-mode range (input_cm) have no bench yet. The 45-corner grid, the crossing runs and `make char` come with issue 6. The fault `pair_narrow` needs a width for each pair device in the pair's description.
