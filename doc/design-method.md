# Choosing R1 and R2

The pfbamp core is an NMOS pair with load resistors RL. R1 runs from each input pin to its pair gate (XP or XN), and R2 from each gate to the output that moves in phase with it. The loop gain at DC is the return ratio at the gates,

    T = gm·RL·R1/(RL + R1 + R2),

with RL taken in parallel with the pair's output resistance. T reaches 1 at the thesis's asymptote, equation (3.58), and the specification holds it at 0.75 or less. The gain enhancement over the open core is

    H/A = (1 − T/a − ρ(1 − 1/a))/(1 − T),   a = gm·RL,   ρ = RL/(RL + R1 + R2),

and the 6 dB row needs H/A ≥ 2. Both rows together leave a narrow window for a, so R1 and R2 are chosen with the whole spread of the core in view.

`tuspa design` makes that choice. It applies the thesis's method ("Circuit Solutions to Compensate for Device Degradation in Analog Design in Scaled Technologies", sections 3.1.3, 3.1.4 and 3.2) at every corner and mismatch sample of the open core, and then holds the specification's rows with a two-node model of the closed loop.

## Running it

| command | what it does |
|---|---|
| `tuspa design --kit sky130` | reads `design/sky130/core.csv` and the limits in `signoff/pfbamp_sky130.limits.toml`, chooses R1 and R2 in unit strips, whole or fractional, and writes `design/sky130/feedback.toml` |
| `tuspa design --kit sky130 --r1-strips 2.75 --r2-strips 18.75` | judges that choice at every row instead of choosing one, and writes the file only when every row holds. A value that no array can build, such as 12.3, is refused |
| `tuspa design amplifier --a-dc 10 --r-in 10e6 --r-out 200 --r1 100 --r2 800` | prints the voltage-amplifier model of section 3.1.3 at one point, and with `--search` runs the search of section 3.2.1 |
| `tuspa design pair --gm-ms 26.3 --rl 168 --r1 118 --r2 314` | prints the differential model of section 3.1.4 at one point |

`--core`, `--limits` and `--out` move the files. `design/KIT/core.csv` is written by `make char KIT=...`, which is described below.

| option | default | meaning |
|---|---|---|
| `--t-margin` | 0.01 | T must stay at or under 0.75 less this |
| `--gain-margin-db` | 0.25 | the gain enhancement must reach 6 dB plus this |
| `--gbw-margin` | 0.05 | GBW must exceed the kit's row by this fraction |
| `--cload-ff` | 50 | load per output, as in the ac bench |
| `--rs-max` | 0 | greatest driver resistance per side. Every bound, T and GBW are held from 0 to this |
| `--sample-sigmas` | 0 | k of the budget's samples term, which is at least k·σ(T) over the samples. 0 leaves the worst sample alone |
| `--extraction-shift` | 0.005 | allowance in T that the budget keeps for the layout |
| `--max-strips` | 64 | most strips that R1 and R2 may each take in the array |
| `--finest` | 8 | most strips in parallel in one group: 1 (whole even counts only), 2, 4 or 8 |
| `--unit` | `r_unit_ohm` of the row named `tt` | nominal strip, for the ohms written to the file. It is needed only when no row is named `tt`, and is refused when it differs from that row's strip |
| `--spread`, `--seed`, `--generations`, `--population` | 0.2, 1, 1000, 200 | the thesis's search |

The limits are read from the kit's locked limits file (rows `loop_gain`, `gain_enhancement` and `gbw`), so the chooser and signoff judge against the same numbers. The chooser has limits for `sky130` and `sg13g2`, but it runs only on a kit whose kit module is built, which today is `sky130`. It refuses `sg13g2` with the message that the SG13G2 kit is not built yet, and accepts it without a change here once the kit module lands. Any other name, such as `nokit`, is refused.

## The core file

Each line of `core.csv` is one corner or one mismatch sample of `amp_open`. A line that begins with `#` is a comment.

| column | unit | meaning |
|---|---|---|
| `name` | | corner or sample name, unique, of letters, digits, `_`, `.` and `-` |
| `a_dc` | V/V | differential DC gain of `amp_open`, above 1 |
| `r_in_ohm` | Ω | resistance from one gate to ground (leakage), per gate |
| `r_out_ohm` | Ω | output resistance of `amp_open`, RL with the pair's ro |
| `gm_ms` | mS | transconductance of one pair device |
| `rl_ohm` | Ω | the load resistor alone |
| `r_unit_ohm` | Ω | one resistor strip at this row |
| `cgs_ff` | fF | gate to source of one pair device |
| `cgd_ff` | fF | gate to drain of one pair device |
| `cout_ff` | fF | each output to ground, without Cgd and the load |

The chooser refuses the file, and writes nothing, when it is missing, a column is missing, unknown or doubled, a line has the wrong number of fields, a number does not parse, a resistance is zero or negative, A_DC is 1 or less, a name repeats or holds other characters, or no row follows the header. It also refuses a row whose R_out exceeds RL, whose A_DC differs from gm·R_out by more than 2 %, or whose capacitance lies outside 0.01 fF to 100 pF, because each of these means swapped or mis-scaled columns. A byte-order mark at the start of the file is skipped.

The thesis's bounds and its search use the measured A_DC. T, the gain enhancement and GBW use gm and R_out, and the gain enhancement is the model's H_DC over gm·R_out, so that both gains come from the same small-signal figures.

R1 and R2 are made of the same strips as RL and R0, so at a row they are their values in strips times that row's `r_unit_ohm`. A resistor corner therefore moves RL, R1 and R2 together, and T moves only with gm·RL.

## Characterising the core

`make char KIT=sky130` builds the views, runs `signoff sim signoff/char_sky130.toml char --schematic -D grid=full -j 2` (`JOBS` sets the cores), reads every run with `char/core_csv.py` and runs `tuspa design --kit sky130 --gbw-margin 0.2 --max-strips 24` (`DESIGN_ARGS` sets the arguments). The GBW margin of 20 % leaves the layout's wiring its share of the GBW row, and the limit of 24 strips a side keeps the chooser from taking groups of eight parallel strips for a hundredth of T. signoff draws the corners from the configuration's corner files (77 with `grid=full`) and its own 40 samples at tt, and it keeps each run's `run.log` in `build/signoff/char_sky130/spec/char/CORNER/` or `.../tt_sample_N/`. The configuration holds only characterisation rows on the char figures (A_DC above 1, and A_DC within 2 % of gm·R_out), and `signoff run` is never run on it. `char/core_csv.py` refuses, and writes nothing, when a corner or sample has no run, a figure is missing, garbled, not a number, nan or printed twice, a run reports an ngspice error, or a folder holds a run that the configuration does not name.

The deck `char/core.sp` feeds `amp_open` from its own `bias_cgm`, with both inputs at the common mode `vcm` (a `.param` of the deck, 1.377 V today) and a differential input VD split evenly between them.

| column | how `char/core.sp` measures it |
|---|---|
| `a_dc` | slope of OUTP − OUTN over VD from −1 to +1 mV |
| `r_out_ohm` | half the slope of OUTP − OUTN over a test current from −1 to +1 µA that enters OUTP and leaves OUTN |
| `gm_ms` | twice the current through a 1 mΩ short that holds OUTP − OUTN at its operating point, over the same VD |
| `r_in_ohm` | the change of XP over the change of current into INP, over the same VD |
| `rl_ohm` | the RL chain of a separate `amp_res` at 0.1 V |
| `r_unit_ohm` | a separate res_high_po strip of 2.85/1.04 µm at 0.1 V |
| `cgs_ff` | Cgg less Cgd of one pair device at the operating point, plus half the capacitance of the R1 and R2 chains |
| `cgd_ff` | Cgd of one pair device, its overlap included |
| `cout_ff` | Cdd less Cgd of one pair device, plus half the capacitance of the RL and R2 chains |

The figures of one device are the mean of devices A and B, which is also what the differential measurements at the ports give. The kit reports cgg, cgd and cdd without overlap and junction, and cgd as the negative dQg/dVd, so the deck adds the overlaps and the drain junction as `tests/cases/spice/hand_pair_op.sp` does. Each chain's capacitance to the substrate is measured at 1 MHz on the separate `amp_res` and split half to each end, as in `amp_pfb`, so it is that of the array as built, with the R1 and R2 of `design/sky130/feedback.toml`. After R1 and R2 change, rebuild the views and run `make char` again. The two runs converge at once, because R1 and R2 carry no DC current in `amp_open` and move only the strips' share of capacitance. The operating point is read by the schematic's device names, so the run uses `--schematic`. In a mismatch sample the separate array and strip draw their own mismatch, so `rl_ohm` and `r_unit_ohm` are strips of the same statistics, not those inside `amp_open`.

The kit's nfet_01v8 has igcmod = igbmod = 0, so the gate draws no current and R_in is unbounded. Where the change of current into INP stays within abstol (1 pA), the deck prints the bound that abstol sets over the 1 mV step, 1 GΩ, with `r_in_bound = 1`, and `core.csv` names those rows in a comment. A gate conductance of 1 nS is 5 × 10⁻⁷ of G1 = 1/R1, which is 1.9 mS with R1 = 2 strips.

The deck also prints the gm of the kit's operating point, which is 0.43 % above the gm at the ports at tt, because the kit places a source and a drain resistance (rsh times nrs and nrd) outside each finger's intrinsic device. A probe of one finger at the same bias, run in ngspice outside the project and not committed, read the same 0.43 % with the kit's nrs and nrd and no difference with both set to 0. The chooser's T at tt comes out 0.7117 with the gm at the ports, against 0.7146 with the operating point's gm in `hand_pair_op.sp` and 0.7117 from the loop bench (loop.abeta = 0.711746 at commit c02730e). The figures below come from `make char KIT=sky130 JOBS=2` and from `hand_pair_op.sp` run alone in ngspice, both at commit 8a130ce, on the first sizing (RL 4, R1 2 and R2 12 strips). They compare the two ways of reading the same operating point, so they were not run again after the resizing.

| figure at tt | `make char` | `hand_pair_op.sp` |
|---|---|---|
| gm of one device | 6.6467 mS at the ports, 6.6753 mS at the operating point | 6.6753 mS at the operating point |
| R_out, RL ∥ ro | 942.39 Ω | 941.99 Ω |
| RL, one strip | 1046.73 Ω, 261.683 Ω | 1046.73 Ω, 261.683 Ω |
| Cgs with Cgb, Cgd, Cout of the device | 174.643, 28.549, 14.619 fF | 174.643, 28.549, 14.619 fF |
| strip capacitance | 0.9422 fF | 0.9422 fF |
| gate and output node with the strips' share | 181.24 and 22.157 fF | 7 and 8 strips added in its model, the same |

On the first sizing (commit 8a130ce), over the 117 rows, A_DC agreed with gm·R_out within 0.002 % (the rows char_gain_agreement and char_gain_agreement_mc). a = gm·R_out ran from 5.889 to 6.508, ±5.0 % about 6.198, and with whole strips only the chooser found no choice that held every row. Its best, R1 = 2 and R2 = 12 strips, failed at tt_sample_20, where T was 0.7414 against 0.75 less the 0.01 margin. On the same file at commit 7e281ec, with fractional strips and its default margins, it chose R1 = 2.75 and R2 = 18.75 strips, with a worst T of 0.7143 but a least GBW of 2.135 GHz in its model, 44 strips a side for R1 and R2 together.

The block was then resized (`doc/study-sky130.md`). At commit b39c3e7 `make char KIT=sky130` characterised the resized core, and a ran from 6.041 (ss_low_1v62_80c) to 6.617 (tt_sample_23), ±4.5 % about 6.329. `tuspa design --kit sky130 --gbw-margin 0.2 --max-strips 24` tried 76 values for R1 and for R2 (5776 pairs) and chose R1 = 2 strips and R2 = 12.25 strips (12 in series and a group of 4), which hold every row. In its model the worst T was 0.7286 at tt_sample_23, the worst gain enhancement 6.42 dB at tt_sample_13 and the least GBW 2.494 GHz at fs_high_1v62_80c, and the 6 dB and T rows allow a from 5.906 to 6.861 at tt (±7.5 %). At tt the model's T, 0.6947, equals the loop bench's, and the bench reads at most 0.718 over the 77 corners and 0.723 over the 40 samples (`make corners` at 00f33fa). With the default margins it chose R1 = 2.625 and R2 = 17.75 strips, 86 strips a side, with 2.126 GHz in its model.

For a driver of 25 Ω a side the choice was made again at commit 0715790, where `make char KIT=sky130` characterised the core with the resulting strips and ran `tuspa design --kit sky130 --gbw-margin 0.1 --max-strips 24 --rs-max 25 --t-margin 0 --gain-margin-db 0.1 --extraction-shift 0.005 --sample-sigmas 3.5`. a ran from 6.041 (ss_low_1v62_80c) to 6.571 (ff_high_1v98_80c), ±4.2 % about 6.306. The chooser took R1 = 2.25 strips (2 in series and a group of 4) and R2 = 15 strips (14 in series and two groups of 2), with T at tt of 0.6714 inside its budget's band of 0.6658 to 0.6731, 0.6968 at tt with 25 Ω, a worst gain enhancement of 6.22 dB at ss_low_1v62_80c and a least GBW of 2.262 GHz at ff_high_1v62_80c in its model. The loop bench reads 0.6714 at tt, 0.6968 with 25 Ω, and at most 0.717 with 25 Ω over the 77 corners (`doc/corners-sky130.md`). With a GBW allowance of 20 % the budget held no driver past 10 Ω (`doc/study-sky130.md`, Driver resistance).

After the layout, T at tt read 0.012 lower on the extracted block than on the schematic (0.659 against 0.671, `signoff run signoff/pfbamp_sky130.toml -j 6` at commit 0d285d2), and the gain row missed at two corners. The extraction shift is now taken with its sign and moves both edges of the band, and at commit 1a2b9f5 `tuspa design` ran on the same `core.csv` with `--extraction-shift -0.012` and the other settings as before. It chose R1 = 2.25 and R2 = 14.5 strips (14 in series and a group of 2), with T at tt of 0.6876 on the schematic inside its band of 0.6805 to 0.6884 and a worst gain enhancement of 6.53 dB at ss_low_1v62_80c in its model. `core.csv` was not characterised again for this choice.

## What is held at each row

| check | source | limit |
|---|---|---|
| R1 > 1/gm | (3.57) | |
| A_DC > 1 + (G1 + Gin)/Gout | (3.41), exact form | |
| A_DC < 1 + (R2 + Rout)(G1 + Gin) | (3.42), exact form | |
| R2min/(1 − s) ≤ R2 ≤ R2max/(1 + s) | (3.39) and (3.40) with the resistor spread s | |
| R2 above the asymptote R1(a − 1) − RL | (3.58) | |
| T at Rs,max | return ratio at the gates | 0.75 less the margin |
| gain enhancement 20·log10(H_DC/a) | two-node model at DC, from an ideal source, at the corner rows | 6 dB plus the margin |
| GBW, H_DC × f−3dB of OUTP − OUTN | two-node model, from an ideal source and at Rs,max | the kit's row plus the margin |

The gain enhancement is held at the corner rows only, because the specification's row holds at every corner and not in the samples. A `tt_sample_` row answers to T, the thesis's bounds and GBW.

A driver's resistance Rs adds to R1. The thesis's bounds are therefore held with R1 + Rs in place of R1 at both ends of the range, Rs = 0 and Rs = Rs,max. Each bound moves one way as Rs grows, so the two ends hold the whole range. (3.57), (3.41) and (3.40) are tightest from an ideal source, and (3.42), (3.39) and (3.58) at Rs,max. GBW is found with R1 + Rs,max at the gate node as well as with R1, and the lesser counts. A failure found at Rs,max says "at Rs = 25 ohm", for example.

The two-node model is the differential half circuit. The gate node XP has R1 to the input, R2 to OUTP, R_in and Cgs to ground, and Cgd to OUTN. The output node OUTP has R_out and Cout plus the load to ground, R2 to XP, Cgd to XN, and the current gm·v(XP) of the opposite device. Because OUTN moves against OUTP, Cgd is multiplied by about 1 + H at the gate, which is the Miller effect that finding 3 of the design review names. The −3 dB frequency is solved in closed form from |H(jω)|² = H_DC²/2, which has exactly one positive root in ω².

## The T budget

Besides every row, the choice must place T at the row `tt` inside a band that a written budget leaves. The budget holds back room for each way in which T can move away from its value at tt, and the terms are computed for each candidate choice.

| term | meaning |
|---|---|
| `t_tt` | T at the row `tt` from an ideal source |
| `corners` | greatest T over the corner rows less `t_tt`. A corner row is any row whose name does not begin with `tt_sample_` |
| `samples` | greatest T over the `tt_sample_` rows less `t_tt`, or k·σ(T) over those rows where that is greater, with k from `--sample-sigmas` and σ taken with n − 1 |
| `rs` | greatest rise of T from Rs = 0 to Rs,max over every row |
| `rounding` | half the change of T at tt for one step of R2, 1/finest strip, or two strips with `--finest 1` |
| `extraction` | `--extraction-shift` |
| `ceiling` | 0.75 − the T margin − the greater of `corners` and `samples` − `rs` − `rounding` − `extraction` |
| `floor` | `t_tt` plus the greatest shortfall of T from the T that any corner row needs for 6 dB plus the margin |

A choice whose `t_tt` lies over the ceiling or under the floor fails, with a message such as "T at tt 0.7000 is over the budget's ceiling 0.6999". The budget needs a row named `tt`, and k above 0 needs at least two samples. Without sample rows the corners alone set the spread, and the chooser prints so. The ceiling is tighter than the T row at every row by at least the rounding and the extraction allowance, so a choice that sits just inside the T row fails the budget.

## Choosing among the pairs

The chooser tries every value of R1 and R2 that a resistor array can build from R1 and R2 of the feedback file (see Describing a resistor array in the README). These are the whole even counts, and every value with groups of at most `--finest` strips in parallel, as long as it takes at most `--max-strips` strips. An odd count is such a value, made with two groups of 2. With the defaults there are 293 values from 0.125 to 64 strips, so 85849 pairs. It prints the number of values and pairs. Every pair is judged at every row, with two savings that leave the outcome unchanged. The ranking leaves out the figures that only the report needs, and it stops judging a pair as soon as the pair has more failures than the best so far, or as many and a smaller margin, because neither can improve over more rows. The budget's band so far counts in this test without the k·σ term, because over more rows the band can only narrow, while σ can also fall.

Among the choices that hold every row and the budget, it keeps the one whose T lies furthest inside its window at the worst row, where the window runs from the T that gives 6 dB plus the margin up to 0.75 less the margin, and whose `t_tt` lies furthest inside the budget's band. The lesser of the two distances ranks the choice. It breaks ties by the greater least GBW. When no choice holds every row, it prints the choice with the fewest failures, names every row that fails and why, and exits non-zero. It writes nothing, and it removes a `feedback.toml` left at the output path by an earlier run, because those rows no longer support that choice.

For the choice it prints the spread of a = gm·R_out over the rows beside the window of a that the 6 dB and 0.75 rows allow with those resistors at the row `tt`. Finding 5 of the design review is about exactly this comparison. If the spread is wider than the window, no choice of R1 and R2 can hold every row, and the bias must change.

It then runs the thesis's search at every row (R1 and R2 from one strip to the most strips) and writes the search's pick beside the choice. The search maximises H_DC/A_DC over the sum of the log sensitivities, so it always lands on the R2min/(1 − s) edge, where T is about 0.86. The specification's T row moves R2 well above that edge.

## The output file

`feedback.toml` begins with a line that says it was generated, by which command, from which core file.

| key | meaning |
|---|---|
| `r1_strips`, `r2_strips`, `r1_ohm`, `r2_ohm`, `unit_ohm` | the choice, in strips and in ohms of the nominal strip. A whole count is an integer and a fraction a float |
| `r1_strips_used`, `r2_strips_used` | the strips that each resistor takes in the array, as integers |
| `asymptote_r2_ohm`, `asymptote_row` | the greatest asymptote (3.58) over the rows, in nominal ohms |
| `window_r2_ohm` | the R2 range of (3.39) and (3.40) with spread that every row allows |
| `worst_t`, `worst_gain_db`, `worst_gbw_ghz` | each figure's worst row and value, T at Rs,max and the lesser GBW |
| `[limits]` | the limits, margins, load, Rs,max and spread used |
| `[budget]` | the T budget's terms, the rows that set them, the sample count, k and σ, the ceiling and the floor |
| `[[row]]` | per row: a, R1, R2, asymptote, window, a window, T, H_DC, gain enhancement, GBW, offset factor (3.67), GBP ratio (3.81), the log sensitivities (3.82) to (3.86) and the search's pick. With Rs,max above 0 it also holds T and GBW at Rs,max |

## Results on the thesis's own numbers

The figures below come from `cargo test --test design_model` and the `tuspa design amplifier` and `tuspa design pair` commands, run at commit 3ea1c10. The tests hold each one against the thesis's printed value, and the worked case also against its arithmetic, which is written beside it in `tests/design_model.rs`.

| case | quantity | thesis or plan | tuspa |
|---|---|---|---|
| worked case, R1 = 100 Ω | asymptote (3.39) | 699.99 Ω | 699.991 Ω |
| | (3.42) approximate | 800 Ω | 800.000 Ω |
| | (3.42) exact | 700 Ω | 699.991 Ω |
| | R2max (3.40) | 72.0 MΩ | 71.9998 MΩ |
| | H_DC (3.37) at R2 = 800 Ω | 82.0 | 81.992 |
| Table 3.3, R1 = 5.98 kΩ | R2 range | 53.545 kΩ to 89.7 MΩ | 53.588 kΩ to 89.699 MΩ |
| Table 3.4, R1 = 10 kΩ, 20 % spread | R2 on the edge | 112.1 kΩ | 112.138 kΩ |
| | H_DC | 49.96 | 49.959 |
| | sensitivities | 1.43, −7.60, −2.66, −1.70, −2.75 | 1.435, −7.602, −2.661, −1.699, −2.749 |
| Table 3.5, R1 = 165.8 Ω, 20 % spread | R2 on the edge | 1615 Ω | 1615.2 Ω |
| | H_DC | 50.6 | 50.621 |
| | sensitivities | 1.49, −9.33, −0.81, −0.15, −0.90 | 1.491, −9.326, −0.814, +0.149, −0.900 |
| Table 4.6, gm = 26.3 mS, RL = 168 Ω, R1 = 118 Ω | R1 bound (3.57) | 38.0 Ω (49.8 Ω at the least gm) | 38.02 Ω (49.75 Ω) |
| | asymptote (3.58) | R2 > 235 Ω | 235.37 Ω |

Three differences come from the thesis's printing, not from the code.

- Table 3.3 prints R1 to three digits. R1 = 5.98 kΩ itself gives 53.588 kΩ, and R1 from 5.975 to 5.985 kΩ spans 53.543 to 53.633 kΩ, which holds the printed 53.545 kΩ. The table's H_DC of 7.89 × 10^16 and its sensitivities cannot be recomputed from the printed digits, because R2 sits a fraction of an ohm from the asymptote.
- Table 3.5 prints −0.15 for R1, but (3.85) gives ∂H/∂R1 = +1.41 there, whose log10 is +0.149. The printed value would need 0.71, half of that. The other four sensitivities match with their signs, so the tests compare this one by its magnitude only.
- Appendix A.3 subtracts `score(i)` in its second weighted pick, where the text of section 3.2.1 weights both parents by their own fitness. TUSPA weights both picks as the text says.

The search itself, with a population of 200 and seed 1, picks R1 = 10 kΩ and R2 = 112.138 kΩ (H_DC = 49.959) when R1 and R2 may reach 10 kΩ, which is Table 3.4, and seeds 2 and 3 pick the same point. With the 1 kΩ limit of Table 3.5 the fitness along the R2 edge is 0.0103 at R1 = 165.8 Ω and 0.0104 at 100 Ω, but it rises steeply toward the (3.41) limit at R1 = 22.2 Ω (0.0165 at 25 Ω). Fitness-proportional picks barely tell the points above 100 Ω apart, so the pick wanders with the seed. Seeds 1 to 12 (`tuspa design amplifier --a-dc 10 --r-in 10e6 --r-out 200 --r1 100 --search --seed N` at commit c597b69, whose search is that of 3ea1c10) picked R1 from 113 to 367 Ω with H_DC from 50.26 to 50.98, all on the edge. Seed 1 picked R1 = 156.4 Ω and H_DC = 50.66, against the thesis's 165.8 Ω and 50.6. The thesis's pick wandered the same way, so Table 3.5 is one draw of the search, not its optimum.

## Second simulation

`tests/design_ac.rs` runs the deck `tests/cases/spice/two_node.sp` in ngspice. The deck is the whole differential circuit of ideal parts (transconductors, resistors and capacitors) with the values of the `tt` row of `tests/cases/design/core_tight.csv`, R1 = 700 Ω and R2 = 2300 Ω. A second deck, `two_node_leaky.sp`, adds 3 kΩ from each gate to ground, so that R_in counts. The test reads each deck's parameters, evaluates the two-node model and requires agreement within 0.5 %, which is tighter than the 5 % that the issue asked for. The figures below come from `cargo test --test design_ac -- --nocapture` at commit c597b69.

| figure | model, `two_node.sp` | ngspice | model, `two_node_leaky.sp` | ngspice |
|---|---|---|---|---|
| H_DC | 8.4555 | 8.4554 | 5.1582 | 5.1582 |
| f−3dB | 0.27755 GHz | 0.27755 GHz | 0.43312 GHz | 0.43312 GHz |
| GBW | 2.3468 GHz | 2.3468 GHz | 2.2341 GHz | 2.2341 GHz |

The same test shows that taking Cgd to ground instead of to the opposite output moves GBW to 3.18 GHz, 35 % away, so the check catches a Miller term of the wrong sense. `tests/design_model.rs` compares (3.54), the T and ρ form of H/A and the two-node model at DC with a nodal solution of the four-node circuit. All three agree to 1e-9 on Table 4.6's core and on the plan's example (gm·RL = 6, RL = 1 kΩ, R1 = 500 Ω, R2 = 2786 Ω, T = 0.700).

## The hand-written cases

The results below come from `tuspa design --kit sky130 --core tests/cases/design/CASE.csv --out /tmp/feedback.toml` at commit 7e281ec.

| case | result with the default margins |
|---|---|
| `core_tight.csv`, a within ±2.3 % | R1 = 7 and R2 = 22.625 strips of 100 Ω (10 and 62 strips taken). Worst T 0.7255 (fast), gain 6.58 dB (slow), GBW 2.137 GHz (ff_high_80_1p62). The window of a at tt is 3.622 to 4.053 (±5.6 %) |
| `core_probe.csv`, a within ±7.5 % (the SKY130 probe's a) | no choice holds. The best (R1 = 4.875, R2 = 12.625 strips) misses the 6.25 dB at slow and ff_high_80_1p62 and T at fast |
| `core_fraction.csv`, one row, with `--max-strips 6` | R1 = 2.25 and R2 = 6 strips of 250 Ω, T 0.7347. No pair of whole counts up to 6 strips holds the row, and `--finest 1` finds no choice |

At commit c597b69, when the chooser tried whole counts from 1 to 64 strips, `core_tight.csv` gave R1 = 7 and R2 = 23 strips and `core_probe.csv` held no choice either.

Both files are written by hand for the tests, with round estimates for gm, R_out and the capacitances. They are not characterisations of a SKY130 core.

## What the model leaves out

The two-node model lumps each node. R2 runs between a gate and an output, so `make char` splits its strip capacitance between `cgs_ff` and `cout_ff`, and its distributed delay is not modelled. The chooser scales every strip of a row by one `r_unit_ohm`, so strip mismatch between R1, R2 and RL reaches T only through the Monte Carlo rows of `core.csv`. The gain enhancement is judged from an ideal source. The budget adds the greatest rise of T with Rs to the greatest spread as if both fell on one row, so it is conservative where they do not.

The `tt_sample_` rows are not the specification's 40 samples. signoff draws a sample's mismatch device by device, so the char deck's `amp_open` with its own `bias_cgm` and the benches' `pfbamp` get other values from the same seed, and sample 23 of `core.csv` is not sample 23 of the loop bench. On the views of commit cdd35c8 (R1 = 2, R2 = 12.25 strips) sample 23 read T = 0.7286 in the model and 0.6876 on the loop bench. The draw of `pfbamp` also changes whenever its netlist gains or loses a device, a strip of R1 or R2 among them. The samples term is therefore an estimate of the spread, not the worst of the row's own samples, and the 40 samples of the loop_gain_mc row are judged again by `signoff run` after each choice.
