# Sizing study of pfbamp on SKY130

The first sizing of `pfbamp` (commit 2c669a4) met every row at the three CI corners, but the supply row missed at six of the 77 corners of the thesis's grid and its crossings. A constant-gm bias holds gm·RL, and so T, while its current goes as 1/(µ·R0²). The current therefore rises as mobility falls at 80 °C and as the resistor corner goes low, and the worst corners were the hot, high-supply ones with low passives. This study records how the block was resized so that the supply row holds at every corner, with the inputs at both ends of their common-mode range, while every other row still holds at every corner and over the mismatch samples. It then records how R1 and R2 were placed so that a driver of up to 25 Ω a side keeps T under 0.75 at every corner and in the samples, and it ends with the chosen point.

You reproduce the chosen point's figures with the commands in the last section. Every figure here is from the schematic.

## Where the current went

The VDD current splits into the tail, the bias's own branches and the current that flows from the outputs through R2 and R1 into the input sources. `char/split.sp` reads the split from one operating point (`signoff sim signoff/char_sky130.toml split --schematic --samples 0 -D grid=full`).

| | 2c669a4, tt | 2c669a4, fs with low passives, 1.98 V, 80 °C | chosen point, tt | chosen point, fs with low passives, 1.98 V, 80 °C |
|---|---|---|---|---|
| tail | 711.4 µA | 946.2 µA | 626.9 µA | 835.6 µA |
| bias branches | 233.3 µA | 311.9 µA | 142.6 µA | 190.7 µA |
| into the input sources, inputs at the fixed level | −0.1 µA | 50.4 µA | 0.2 µA | 49.0 µA |
| VDD current, fixed level | 944.6 µA | 1308.4 µA | 769.7 µA | 1075.3 µA |
| VDD current, level scaled by VDD/1.8 | 944.6 µA | 1248.1 µA | 769.7 µA | 1014.8 µA |

At tt the split's VDD current equals the power bench's 0.7697 mA, and its tail equals the 626.9 µA that `tests/cases/spice/hand_bias.sp` reads from the tail's fingers. `tests/test_char.py` runs the deck on a stand-in whose tail, bias and input currents are known, 100 µA of bias and 84.6 µA into the sources. The 2c669a4 column ran on a copy of that commit with `char/split.sp` set to its common mode of 1.367 V. At the hot corner the outputs sit about 80 mV above the fixed input level, so about 25 µA a side flows into the sources. At the level scaled by VDD the inputs sit above the outputs, the current reverses and the supply reads lower, so the fixed level is the end that sets the row. The bias's branches carried 3.25 times the beta multiplier's loop current (MN1, MN2, NBIAS and a quarter for NCAS), about a third of the tail. With no current into the sources the block still drew 1.26 mA, so no change at the inputs alone could meet the row.

## Attempts

Each attempt changed the block descriptions as listed and ran every bench but the Monte Carlo at the 77 corners (`signoff sim signoff/pfbamp_sky130.toml split split_scaled loop dc ac pd --schematic --samples 0 -D grid=full`) and the loop bench over the 40 fixed samples at tt. They ran on scratch copies of the project, with the benches and the configuration of commit 2c669a4, except that attempts 3, 5, 6 and 8 to 12 ran the loop bench of commit 4d5a46b, with its fixed gmin steps, and with the input common mode found again with `benches/vcm.sp` at tt for each attempt. The scratch copies built fractional strips as two resistors of the array joined at a block net, a strip chain in series with a group in parallel. The chosen point is commit b39c3e7, where the compiler builds them itself. A dash marks a figure that the attempt did not run.

| # | change from the attempt named | T at the corners | least gain enhancement | least GBW | greatest supply, fixed and scaled level | greatest t90 | σ(T) over 40 samples |
|---|---|---|---|---|---|---|---|
| 0 | 2c669a4: RL 4, R1 2 and R2 12 strips, R0 5 strips, MN1 4 × 12/0.5 µm, MN2 44 fingers, PMOS mirror 8 × 8/2 µm, tail fingers 4/0.5 µm | 0.676 to 0.737 | 6.98 dB | 2.525 GHz | **1.309 mA**, **1.248 mA** | 52.2 ns | 0.0124 |
| 1 | from 0: RL 4.5 strips (4 and a pair in parallel), R0 5.5 strips alike, R2 12.5 strips | 0.666 to 0.719 | 6.62 dB | 2.455 GHz | 1.180 mA, 1.122 mA | 54.0 ns | 0.0142 |
| 2 | from 1: tail fingers 8/1.0 µm, four times the area | – | – | – | – | – | 0.0106 |
| 3 | from 1: tail fingers 6/0.75 µm, 2.25 times the area | – | – | – | – | **108.8 ns** | 0.0116 |
| 4 | from 1: tail's reference leg halved (MP4 4 fingers, tail mirror 20 to 1) | 0.668 to 0.720 | 6.65 dB | 2.458 GHz | 1.139 mA, 1.080 mA | 92.0 ns | 0.0189 |
| 5 | from 0: RL 6 strips, R0 7 strips, R2 12 strips | 0.685 to 0.730 | 6.48 dB | 2.284 GHz | 0.914 mA, 0.857 mA | 57.0 ns | – |
| 6 | from 0: RL 6 strips, R0 7.5 strips, R2 10 strips | 0.722 to **0.768** | 7.04 dB | 2.141 GHz | 0.858 mA, 0.793 mA | 57.6 ns | – |
| 7 | from 1: MN1 and MN2 of 24/1.0 µm, four times the area | – | – | – | – | – | 0.0140 |
| 8 | from 1: beta multiplier at half its loop current (MN1 2 × 12/0.5 µm, MN2 22 fingers, R0 11 strips, MP1 and MP2 4 fingers, MP4 8 fingers so that the tail's reference stays a tenth of the tail) | 0.666 to 0.719 | 6.61 dB | 2.456 GHz | 1.095 mA, 1.036 mA | 52.2 ns | 0.0159 |
| 9 | from 8: MN1 and MN2 of 16.8/0.7 µm, their gate area kept | 0.658 to 0.708 | 6.37 dB | 2.435 GHz | 1.074 mA, 1.014 mA | 57.4 ns | 0.0152 |
| 10 | from 9: two reference units in the tail mirror (20 to 2) | 0.659 to 0.709 | 6.39 dB | 2.437 GHz | 1.076 mA, 1.016 mA | 61.4 ns | 0.0128 |
| 11 | from 10: PMOS mirror of 11.3/2.83 µm, its gate area kept | 0.660 to 0.708 | 6.41 dB | 2.438 GHz | 1.075 mA, 1.015 mA | 86.8 ns | 0.0121 |
| 12 | from 9: R2 12.25 strips | 0.667 to 0.718 | 6.55 dB | 2.410 GHz | 1.074 mA, 1.014 mA | 57.4 ns | 0.0165 |
| 13 | from 12: tail fingers 5/0.625 µm, 1.56 times the area (chosen) | 0.668 to 0.718 | 6.56 dB | 2.411 GHz | 1.075 mA, 1.015 mA | 58.0 ns | 0.0146 |

Attempts 2, 3 and 7 ran only what their question needed. Attempt 3 timed t90 with the pd bench's replica still of 4/0.5 µm fingers, whose W/L equals that of the tail's. The loop bench of attempts 5, 6 and 8 to 11 failed at some corners on a failed source stepping, which it now avoids with ngspice's dynamic gmin stepping (see the README's section on the loop-gain bench). Their T range therefore covers 73 corners (attempts 5 and 6), 76 (attempts 8, 9 and 11) and 72 (attempt 10), and attempt 11's σ(T) covers 39 samples.

The cheapest lever was the one that the plan names first. Raising RL by half a strip, with R0 raised alike so that gm·RL stays put, cut the current by about 10 % for 3 % of GBW (attempt 1). It works because the current at a given gm falls as RL rises, while the gate node, which sets most of the bandwidth, does not see RL. Raising RL to 6 strips (attempts 5 and 6) cut the current by 30 % from attempt 0, but it took the least GBW to 2.28 and 2.14 GHz, which leaves too little for the layout's wiring, and attempt 6 also put T above 0.75.

The second lever was the bias's own current. Halving the beta multiplier's loop current at the same current density (attempt 8) saved another 7 % of the supply at the hot corner, while MP4 was doubled against MP2 so that the tail's reference and the tail mirror's ratio did not change. Finding 18 of the design review asks that bias devices shrink only with their gate area kept, so MN1 and MN2 were lengthened from 0.5 to 0.7 µm at the same W/L (attempt 9). That lowered T at every corner by about 1.5 %, because MN1 now tracks the pair's 0.25 µm fingers less closely, and it was taken back with R2 (attempt 12). Keeping the PMOS mirror's area too (attempt 11) made the start-up's kick overshoot on a larger PG node and raised t90 to 86.8 ns, so the PMOS mirror keeps its 8/2 µm fingers at half their count. The section on T's mismatch shows what that costs.

Halving the tail's reference leg instead (attempt 4) saved less, raised σ(T) by a third and slowed the bias to 92 ns, as the plan's probe had found. A larger tail (attempts 2 and 3) cut σ(T) but loads NCAS, which MP3 charges with a quarter of the loop current, and 2.25 times the area broke the settling row. The chosen tail of 1.56 times the area keeps t90 at 58 ns.

## Mismatch of T

T follows gm·RL, and gm follows the tail current, so σ(T) is set by whatever moves the tail current in a sample. A probe outside the project, on the views of b39c3e7 at tt, shifted the threshold of each device group of the chosen point by 1 mV at tt and read the change of the pair's gm, and then weighted each by the group's VT sigma from the kit's mismatch terms (3.356 mV·µm for nfet_01v8 and 5.856 mV·µm for pfet_01v8, with the kit's size factors, divided by the root of the finger count). The probe script is not committed.

| group | fingers | σ of the group's VT | share of σ(gm) |
|---|---|---|---|
| tail reference MR | 2 of 5/0.625 µm | 1.52 mV | 1.21 % |
| MP2, the PMOS diode | 4 of 8/2 µm | 0.78 mV | 0.80 % |
| MN1 | 2 of 16.8/0.7 µm | 0.74 mV | 0.59 % |
| tail outputs MO | 20 of 5/0.625 µm | 0.48 mV | 0.38 % |
| MP4, feeding NBIAS | 8 of 8/2 µm | 0.55 mV | 0.37 % |
| MP1 | 4 of 8/2 µm | 0.78 mV | 0.28 % |
| MN2 | 22 of 16.8/0.7 µm | 0.22 mV | 0.18 % |
| cascodes, MCAS, MP3, the pair | | | under 0.04 % each |
| all, summed in quadrature | | | 1.69 % (1.75 % at 2c669a4) |

The tail's single reference unit sets the largest part. The probe put two reference units (attempt 10) at 1.92 % against 1.96 % with one, because at half the current each unit runs in weaker inversion, where the same VT error moves more current. Its 40 samples read 16 % less σ(T) than attempt 9's, but a sigma of 40 samples is only known to about ±11 %, and the second unit cost 4 ns of t90, so the larger tail fingers of the chosen point were taken instead.

Over 1000 samples at tt (`signoff sim signoff/pfbamp_sky130.toml loop offset --schematic --samples 1000 --corner tt` at 3452da1) the chosen point gave these figures.

| figure | limit | mean | sigma | least | greatest | beyond the limit |
|---|---|---|---|---|---|---|
| T (loop.abeta) | at most 0.75 in each | 0.6946 | 0.0125 | 0.6531 | 0.7290 | 0 of 1000 |
| offset (offset.vos_mv) | sigma at most 2.5 mV, mean ± 3 sigma within ±7.5 mV | −0.050 mV | 1.387 mV | −3.97 mV | 4.89 mV | none (mean ± 3 sigma is −4.21 to 4.11 mV) |

The limit on T lies 4.4 sigma above the mean, against 2.7 sigma at 2c669a4, where one sample of 1000 read 0.752. The 40 fixed samples of `make corners` at 00f33fa gave a mean T of 0.6967 and a sigma of 0.0146, and an offset sigma of 1.235 mV.

## The window for gm·RL

`make char KIT=sky130` at b39c3e7 characterised `amp_open` at the 77 corners and in the 40 samples. The 6 dB and 0.75 rows leave a window on a = gm·R_out that `tuspa design` prints for the chosen R1 and R2.

| | least a | greatest a | spread |
|---|---|---|---|
| 77 corners | 6.041 (ss with low passives, 1.62 V, 80 °C) | 6.571 (ff with high passives, 1.98 V, 80 °C) | ±4.2 % about 6.306 |
| 40 samples at tt | 6.113 (sample 7) | 6.617 (sample 23) | ±4.0 % about 6.365, sigma 1.9 % |
| window at tt for R1 = 2 and R2 = 12.25 strips | 5.906 | 6.861 | ±7.5 % about 6.384 |

The spread over corners and samples together, 6.041 to 6.617, lies inside the window, so no trim of the tail current is needed in this release.

## Offset and GBW against the pair, R1 ∥ R2 and the tail current

Each row below changed one thing from the chosen point and ran the loop, dc, ac and power benches at the seven CI corners and the loop and offset benches over the 40 samples (`signoff sim ... --schematic` on a scratch copy of b39c3e7). The pair rows keep the tail current and R2, so T moves with the pair's gm.

| change | pair gate area a side | offset sigma | T at tt | least gain enhancement | least GBW |
|---|---|---|---|---|---|
| pair fingers 4.5/0.25 µm | 22.5 µm² | 1.47 mV | 0.652 | **5.47 dB** | 2.879 GHz |
| chosen, 6/0.25 µm | 30 µm² | 1.27 mV | 0.695 | 6.56 dB | 2.411 GHz |
| pair fingers 7.5/0.25 µm | 37.5 µm² | 1.14 mV | 0.724 | 7.44 dB | 2.069 GHz |

Offset sigma falls about as the root of the pair's area, and the least GBW falls about as the area, because the gate capacitance sits on R1 ∥ R2 inside the loop. The chosen pair puts offset sigma at half its limit and the least GBW 20 % above its limit.

| R1 and R2 | R1 ∥ R2 | T at tt | least gain enhancement | least GBW |
|---|---|---|---|---|
| 2 and 12.25 strips (chosen) | 450 Ω | 0.695 | 6.56 dB | 2.411 GHz |
| 2.25 and 14.5 strips | 510 Ω | 0.688 | 6.66 dB | 2.244 GHz |

GBW falls by about 7 % for 13 % more R1 ∥ R2.

| tail current at tt | RL and R0 | least GBW over the 77 corners |
|---|---|---|
| 711 µA | 4 and 5 strips (attempt 0) | 2.525 GHz |
| 640 µA | 4.5 and 5.5 strips (attempt 1) | 2.455 GHz |
| 627 µA | 4.5 and 11 strips at half the loop current (chosen) | 2.411 GHz |
| 490 µA | 6 and 7 strips (attempt 5) | 2.284 GHz |
| 455 µA | 6 and 7.5 strips (attempt 6) | 2.141 GHz |

## Headroom

`char/headroom.sp` prints VDS and VDSAT of one finger of each cascoded device, and the least margin between them (`signoff sim signoff/char_sky130.toml headroom --schematic --samples 0 -D grid=full` at 3452da1, both ends of the input common mode at every corner).

At tt the deck reads the tail's bottom and cascode fingers at 0.2688 and 0.2915 V against 0.1578 and 0.1602 V, as `tests/cases/spice/hand_bias.sp` does, and `tests/test_char.py` checks on stand-ins that it picks the least margin whether that is the first or the last finger it reads.

| device | least VDS − VDSAT | where |
|---|---|---|
| MC2, cascode of MN2 | −136 mV (−164 mV at 2c669a4) | sf with low passives, 1.62 V, 80 °C |
| tail cascode | −147 mV (−176 mV at 2c669a4) | ss with low passives, 1.62 V, 80 °C, scaled level |
| tail bottom | 77 mV | ff with high passives, 1.62 V, 0 °C, scaled level |
| MN2 | 125 mV | sf with low passives, 1.62 V, 0 °C |

At 1.62 V the PMOS diode and MC2's gate leave MC2 in triode at the hot corners, and with the inputs at the scaled level of 1.239 V the tail node falls to 0.40 to 0.43 V, which cannot hold both tail devices in saturation. The bottom devices, which set the currents, stay saturated at every corner. The headroom is not mended in this release. Every row holds there, as the runs below show. MC2's triode costs nothing measurable, because MN2 keeps 125 mV of margin and sets the bias current. The tail cascode's triode lowers the tail's output resistance, which the differential signal does not see.

With the inputs at the scaled level, the dc, loop, ac and hysteresis benches held every row at all 77 corners (a scratch copy of b39c3e7 with the benches' level scaled and `--vcm-scale` on the loop bench): T 0.663 to 0.719, gain enhancement at least 6.44 dB (ss with low passives, 1.62 V, 80 °C), GBW at least 2.398 GHz and hysteresis at most 0.62 mV. The gain enhancement at the scaled level is 0.12 dB lower at its worst corner than at the fixed level. The project rows input_cm_gain, input_cm_loop, input_cm_gbw and input_cm_supply now run these benches at both levels, at the CI corners in CI and at every corner in `make corners` (`doc/corners-sky130.md`).

## Driver resistance

A driver's output resistance Rs adds to R1, so T grows with it, by 0.0254 at tt for 25 Ω a side on the chosen point. The specification's benches drive the block from ideal sources, and the project rows loop_gain_rs and hysteresis_rs run the loop and hysteresis benches with Rs,max in series with each input, at every corner and in each of the 40 samples. The goal is an Rs,max of at least 25 Ω, the resistance of a line terminated in 50 Ω at the receiver.

The limit is where T sits at tt. T at tt must stay high enough for the 6 dB row at the lowest corner and low enough that the highest corner and the samples stay under 0.75 with Rs,max. `tuspa design --rs-max` places T at tt inside a written budget of these terms (`doc/design-method.md`, The T budget), and `feedback.toml` records it. The chosen point was placed with `--rs-max 25 --sample-sigmas 3.5 --extraction-shift 0.005 --gain-margin-db 0.1 --gbw-margin 0.1 --t-margin 0`.

| term | T | where |
|---|---|---|
| T at tt (t_tt) | 0.6714 | tt |
| corners, greatest T less t_tt | 0.0231 | ff with high passives, 1.98 V, 80 °C |
| samples, 3.5 σ(T) over the 40 char samples (σ = 0.0115) | 0.0404 | |
| rise with 25 Ω, greatest over the rows | 0.0295 | fast |
| rounding, half of one 1/8-strip step of R2 | 0.0020 | tt |
| extraction allowance | 0.0050 | |
| ceiling, 0.75 less the greater spread and the rest | 0.6731 | |
| floor, T at tt that keeps 6.1 dB at the lowest corner | 0.6658 | ss with low passives, 1.62 V, 80 °C |

The samples term is 3.5 σ rather than the worst char sample, because the char deck's samples are another draw than the benches' (`doc/design-method.md`, What the model leaves out). With the same seeds, the char's worst sample lay 0.0334 above t_tt with one netlist and 0.0197 with the next.

### Attempts

Each attempt's T with a driver was measured with `signoff sim signoff/pfbamp_sky130.toml loop --schematic --at rs=0,25` at the seven CI corners and over the 40 samples, unless said otherwise.

| # | change | T at 25 Ω, corners | T at 25 Ω, 40 samples | least gain enhancement | least GBW | t90 at slow |
|---|---|---|---|---|---|---|
| D1 | the point of issue 15: R1 2, R2 12.25 strips | 0.744 (ff with high passives, 1.98 V, 80 °C) | **0.753** (sample 36), 2 of 40 above 0.75 | 6.56 dB | 2.411 GHz | 57.4 ns |
| D2 | from D1: tail fingers of 7/0.875 µm, twice the gate area at the same W/L | – | σ(T) 0.0128 against 0.0146 at 0 Ω, worst sample unchanged at 0.724 at 0 Ω | – | – | **82.0 ns** |
| D4 | the choice of the search D3 below with a GBW allowance of 10 %: R1 2.25, R2 15 strips (chosen) | 0.717 (ff with high passives, 1.98 V, 80 °C) | 0.713 (sample 21) | 6.35 dB | 2.241 GHz | 57.4 ns |

D1 ran at commit 93f565d on the views of cdd35c8. D2 ran on a scratch copy of cdd35c8 with the pd and startup benches' replicas of the same fingers (`signoff sim ... loop pd power --schematic`). A larger tail lowered σ(T) by 12 %, but not the worst of the 40 samples, and the settling row lost most of its margin, so it was not taken. D4 ran at commit ad312e9, whose views equal those of 0715790, together with the dc, ac, hysteresis and power benches.

Attempt D3 was the chooser's own search. On the core file of commit 0715790 with the settings above, it found these choices as Rs,max and the GBW allowance were changed.

| Rs,max | GBW allowance 20 % | GBW allowance 10 % |
|---|---|---|
| 0 Ω | R1 2, R2 12.5 strips, t_tt 0.6853 in 0.6788 to 0.7014 | R1 2.25, R2 14.5 strips, t_tt 0.6876 in 0.6685 to 0.7016 |
| 10 Ω | R1 2, R2 12.5 strips, t_tt 0.6853 in 0.6788 to 0.6878 | R1 2.25, R2 15 strips, t_tt 0.6714 in 0.6658 to 0.6908 |
| 15 Ω | none, the band 0.6788 to 0.6811 holds no step | as at 10 Ω, band 0.6658 to 0.6849 |
| 20 Ω | none, the band is empty | as at 10 Ω, band 0.6658 to 0.6790 |
| 25 Ω | none | as at 10 Ω, band 0.6658 to 0.6731 |
| 30 Ω | none | none, the band 0.6658 to 0.6672 holds no step |

A GBW allowance of 20 % keeps R1 ∥ R2 small, so R1 cannot grow, and T's rise with Rs, about 0.89·Rs/R1 of T, leaves no room past 10 Ω. With 10 % the chooser takes R1 from 2 to 2.25 strips, which cuts T's rise by a tenth, and moves T at tt down into the band. The least GBW falls from 2.411 to 2.241 GHz, 12 % above the row, which is what the layout's wiring may now spend. At 30 Ω the band is narrower than a step of R2, so Rs,max is 25 Ω, stopped by loop_gain_rs over the samples against gain_enhancement at the lowest corner.

### The chosen point with a driver

The loop bench at tt, with the model of `tuspa design` beside it (`tests/hand_rs.py`):

| Rs a side | T, loop bench | T, model |
|---|---|---|
| 0 Ω | 0.6714 | 0.6714 |
| 25 Ω | 0.6968 | 0.6968 |

Over 1000 samples at tt (`signoff sim signoff/pfbamp_sky130.toml loop --schematic --samples 1000 --corner tt --at rs=0,25` on the views of ad312e9):

| Rs a side | mean T | σ(T) | least | greatest | above 0.75 | limit above the mean |
|---|---|---|---|---|---|---|
| 0 Ω | 0.6712 | 0.0122 | 0.6367 | 0.7132 | 0 of 1000 | 6.5 σ |
| 25 Ω | 0.6966 | 0.0126 | 0.6612 | 0.7399 | 0 of 1000 | 4.3 σ |

No sample of the 1000 lies above 0.75 with 25 Ω, so the design's aim of about 3.5 σ holds with a driver, and no `tuspa:score:` row is needed. The offset over the same 1000 samples had a sigma of 1.400 mV, a mean of −0.068 mV and a range of −4.40 to 4.77 mV (`signoff sim signoff/pfbamp_sky130.toml offset --schematic --samples 1000 --corner tt`).

## The chosen point

| part | chosen | 2c669a4 |
|---|---|---|
| RL | 4.5 strips a side (4 in series and 2 in parallel), 1178 Ω at tt | 4 strips, 1047 Ω |
| R1 | 2.25 strips (2 in series and 4 in parallel), 589 Ω | 2 strips |
| R2 | 15 strips (14 in series and two pairs in parallel), 3925 Ω | 12 strips |
| R0 | 11 strips, 2878 Ω | 5 strips |
| MN1, MN2 | 2 and 22 fingers of 16.8/0.7 µm, K = 11 | 4 and 44 fingers of 12/0.5 µm |
| MP1, MP2, MP3, MP4 | 4, 4, 2 and 8 fingers of 8/2 µm | 8, 8, 2 and 8 |
| tail | `D O O O O O R O O O O O D` of 5/0.625 µm fingers | of 4/0.5 µm fingers |
| pair, header, start-up, switches | unchanged | |
| input common mode | 1.377 V | 1.367 V |

R1 and R2 were chosen at commit 0715790 by `make char KIT=sky130`, which ran `tuspa design --kit sky130 --gbw-margin 0.1 --max-strips 24 --rs-max 25 --t-margin 0 --gain-margin-db 0.1 --extraction-shift 0.005 --sample-sigmas 3.5` on the core file it wrote. The GBW allowance of 10 % holds GBW at 2.2 GHz in the chooser's model for the layout's wiring, and the limit of 24 strips a side keeps the array from growing into groups of eight parallel strips for a hundredth of T. Up to commit cdd35c8 the allowance was 20 %, and R1 and R2 were 2 and 12.25 strips. The section on the driver resistance shows why it was halved. The rows' worst corners below come from the schematic, before any extraction.

The worst corner and margin of each row over the 77 corners and the 40 samples, from `make corners KIT=sky130` at 0715790 (see `doc/corners-sky130.md`), are tabled below.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| gain_enhancement | at least 6 dB | 6.35 dB | ss with low passives, 1.62 V, 0 °C | 0.35 dB |
| input_cm_gain | at least 6 dB at both input levels | 6.23 dB | ss with low passives, 1.62 V, 80 °C, scaled level | 0.23 dB |
| loop_gain and input_cm_loop | at most 0.75 | 0.695 | ff with high passives, 1.98 V, 80 °C, scaled level | 0.055 |
| loop_gain_mc | at most 0.75 in each | 0.687 | sample 21 | 0.063 |
| loop_gain_rs | at most 0.75 with 25 Ω | 0.717 | ff with high passives, 1.98 V, 80 °C | 0.033 |
| loop_gain_rs_mc | at most 0.75 with 25 Ω in each | 0.713 | sample 21 | 0.037 |
| offset_sigma | at most 2.5 mV | 1.390 mV | 40 samples | 1.11 mV |
| offset_3sigma | within ±7.5 mV | −4.63 mV | 40 samples | 2.87 mV |
| gbw and input_cm_gbw | at least 2 GHz | 2.230 GHz | fs with high passives, 1.62 V, 80 °C, scaled level | 11.5 % |
| supply_current and input_cm_supply | at most 1.2 mA | 1.069 mA | ss with low passives, 1.98 V, 80 °C, fixed level | 0.131 mA, 11 % |
| bias_settling | at most 100 ns | 57.4 ns | slow | 42.6 ns |
| powerdown_current | at most 1 µA | 0.096 µA | ff, 1.98 V, 80 °C | 0.904 µA |
| hysteresis and hysteresis_rs, and over 40 samples | at most 10 mV | 0.74 mV | ff with high passives, 1.98 V, 80 °C, 25 Ω | 9.3 mV |
| hysteresis_slope and hysteresis_slope_rs, and over 40 samples | above 0 | 1.04 | ff with high passives, 1.98 V, 0 °C, 25 Ω | |
| step_overshoot, and over 40 samples | at most 5 % | 0.009 % | tt, 1.62 V, 27 °C, 25 Ω | 5.0 % |
| step_settling, and over 40 samples | at most 20 ns | 5.63 ns | ff with high passives, 1.98 V, 80 °C, 25 Ω | 14.4 ns |
| startup | 0.9 to 1.1 | 1.000 | every corner | 0.1 |

The thinnest margins are the gain enhancement at the scaled input level and the lowest corner, 0.23 dB, and the GBW, 11.5 %, which the layout's wiring will spend. The 25 Ω rows keep 0.033 of T.

## How the figures were made

| figure | command | commit |
|---|---|---|
| attempts 0 to 12, and the pair and R1 ∥ R2 rows | `signoff sim` on scratch copies, as the section on attempts says | descriptions of each attempt on the benches of 2c669a4 |
| attempt 13 | `signoff sim signoff/pfbamp_sky130.toml ... --schematic` | b39c3e7 |
| the 1000 samples with R1 and R2 of 2 and 12.25 strips | `signoff sim signoff/pfbamp_sky130.toml loop offset --schematic --samples 1000 --corner tt` | 3452da1 |
| current split | `signoff sim signoff/char_sky130.toml split --schematic --samples 0 -D grid=full` | ca30fd3, and a copy of 2c669a4 |
| spread of a and the window | `make char KIT=sky130` | b39c3e7 |
| headroom | `signoff sim signoff/char_sky130.toml headroom --schematic --samples 0 -D grid=full` | 3452da1, and a copy of 2c669a4 |
| every row's worst corner | `make corners KIT=sky130` | 0715790 (R1 and R2 of 2 and 12.25 strips: 00f33fa and 3452da1) |
| driver attempts D1 and D4 | `signoff sim signoff/pfbamp_sky130.toml loop --schematic --at rs=0,25` (D4 with dc, ac, hysteresis and power) | 93f565d on the views of cdd35c8, and ad312e9 |
| driver attempt D2 | `signoff sim signoff/pfbamp_sky130.toml loop pd power --schematic` on a scratch copy | cdd35c8 with the tail of 7/0.875 µm fingers |
| the chooser's choices over Rs,max (D3) | `tuspa design --kit sky130 ... --rs-max R --gbw-margin G` | 0715790 |
| the 1000 samples with 25 Ω | `signoff sim signoff/pfbamp_sky130.toml loop --schematic --samples 1000 --corner tt --at rs=0,25`, and `offset` alike | views of ad312e9, equal to those of 0715790 |
