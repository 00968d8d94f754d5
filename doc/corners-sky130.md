# pfbamp on SKY130 over the full grid

This page summarises one run of `make corners KIT=sky130`, which calls `signoff run signoff/pfbamp_sky130.toml -D grid=full`. It ran on a clean clone of commit 00f33fa, on the schematic, because `pfbamp` has no layout yet. The run holds every bench except the Monte Carlo at 77 corners, and the Monte Carlo rows over the 40 fixed samples at tt.

## Corners

The corners are the thesis's grid of section 4.1.1 (Tables 4.1 to 4.4) and the crossings that the plan adds.

| set | corners | file |
|---|---|---|
| CI corners of the limits file | tt, slow (ss, 1.62 V, 80 °C, high passives), fast (ff, 1.98 V, 0 °C, low passives) | `signoff/pfbamp_sky130.limits.toml` |
| the project's CI corners | the worst corner of T, gain enhancement, GBW and supply current over the grid and crossings | `signoff/corners_sky130_ci.toml` |
| the rest of the grid | 42 corners: tt, ss, ff, sf and fs at 1.62, 1.8 and 1.98 V and at 0, 27 and 80 °C, passives high at ss, low at ff and typical otherwise | `signoff/corners_sky130_full.toml` |
| the rest of the crossings | 28 corners: ss against low passives, ff against high, tt, sf and fs against both, each at 1.62 and 1.98 V and at 0 and 80 °C | `signoff/corners_sky130_full.toml` |

`tuspa grid --kit sky130` writes the full file and leaves out every corner that a CI file already holds, so the run sees 77 corners, each once. The grid corners are named `PROCESS_VDD_TEMPc` (for example `ss_1v62_0c`) and the crossings `PROCESS_PASSIVES_VDD_TEMPc` (for example `ff_high_1v98_80c`).

All four of the project's CI corners are crossings.

| CI corner | row it is worst for |
|---|---|
| ff_high_1v98_80c (ff, high passives, 1.98 V, 80 °C) | loop_gain, and hysteresis |
| ss_low_1v62_0c (ss, low passives, 1.62 V, 0 °C) | gain_enhancement |
| fs_high_1v62_80c (fs, high passives, 1.62 V, 80 °C) | gbw |
| fs_low_1v98_80c (fs, low passives, 1.98 V, 80 °C) | supply_current and input_cm_supply |

They were chosen from the study runs of the sizing that commit b39c3e7 holds (`doc/study-sky130.md`), and this run confirms each as the worst corner of its row. An earlier run at 3452da1 gave the same figures. Choose them again from `make corners` after every change to the bias or the pair. The step row, whose worst overshoot corner would join them, is not built yet.

## Results

Every row of the specification and every project row with a bench was met on the schematic at every corner and sample. signoff judges the rows after extraction, so the verdict reads each as open (`pfbamp has no layout yet; met on the schematic`), and each stands in `signoff/pending` until the layout exists.

| row | limit | worst | where | other end | margin |
|---|---|---|---|---|---|
| gain_enhancement | at least 6 dB | 6.56 dB | ss_low_1v62_0c | 7.93 dB | 0.56 dB |
| loop_gain | at most 0.75 | 0.718 | ff_high_1v98_80c | 0.668 | 0.032 |
| loop_gain_mc | at most 0.75 in each of 40 | 0.723 | sample 36 | 0.655 | 0.027 |
| offset_sigma | at most 2.5 mV | 1.235 mV | 40 samples | | 1.27 mV |
| offset_3sigma | within ±7.5 mV | −4.24 to 3.16 mV | 40 samples | | 3.26 mV |
| gbw | at least 2 GHz | 2.411 GHz | fs_high_1v62_80c | 3.322 GHz | 21 % |
| supply_current | at most 1.2 mA | 1.075 mA | fs_low_1v98_80c | 0.571 mA | 0.125 mA |
| input_cm_supply | at most 1.2 mA at both ends | 1.075 mA | fs_low_1v98_80c, fixed level | 0.571 mA | 0.125 mA |
| bias_settling | at most 100 ns | 57.4 ns | slow | 34.0 ns | 42.6 ns |
| powerdown_current | at most 1 µA | 0.096 µA | ff_1v98_80c | | 0.904 µA |
| hysteresis | at most 10 mV | 0.62 mV | ff_high_1v98_80c | 0.29 mV | 9.4 mV |
| hysteresis_mc | at most 10 mV in each of 40 | 0.54 mV | sample 36 | 0.32 mV | 9.5 mV |
| hysteresis_slope | above 0 | 1.03 | ff_high_1v98_0c | 1.77 | |
| hysteresis_slope_mc | above 0 in each of 40 | 1.19 | sample 11 | 1.28 | |
| startup | 0.9 to 1.1 | 1.000 | every corner | 1.000 | 0.1 |

Over the 40 samples T had a mean of 0.6967 and a sigma of 0.0146, and the offset a mean of −0.540 mV and a sigma of 1.235 mV. The supply current is highest at the three hot, high-supply corners with low passives (fs, ss and tt, 1.0747 to 1.0753 mA), where the bias current is highest. With the inputs at the level scaled by VDD/1.8 the supply at that corner falls to 1.015 mA, because the inputs then sit above the outputs and feed current in.

The planted faults of the configuration run on every corner of the file too, and the faults check caught all six. The verdict was `SIGNOFF OPEN`, with lvs open for `guard_ring` (a 'tool:' row) and the spec rows open until the layout exists. The whole run took about 20 minutes on a machine of 8 cores that other runs shared (spec 324 s, faults 788 s).

| fault | caught by | figure under the fault |
|---|---|---|
| r2_cut | spec:loop_gain/schematic | T 1.217 to 1.308 at all 77 corners |
| r2_cut_slope | spec:hysteresis_slope/schematic | least slope below 0 at 70 of 77 corners, −16.5 at tt_1v98_27c |
| startup_removed | spec:bias_settling/schematic | t90 1900 ns, the run's length, at all 77 corners |
| dummy_removed, aabb_tiling, ring_gap | `make check-geometry KIT=sky130` | as in the README |

Under r2_cut the least slope stays positive at 7 corners (0.18 to 0.70). The bench printed 597 to 787 mV of hysteresis at those corners in the same runs, so the hysteresis row, which the fault does not name, would see the latch there. Why the slope stays positive there was not looked into.

## What this run does not cover

- The input common-mode range for the dc, loop and ac benches. A scratch run at the scaled level met their rows at all 77 corners (`doc/study-sky130.md`, Headroom), but the project row input_cm that holds them is not built yet.
- A driver resistance in series with the inputs, and the step row. Both come with the drive conditions.
- Extraction. Every figure is from the schematic.
