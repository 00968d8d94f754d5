# pfbamp on SKY130 over the full grid

This page summarises one run of `make corners KIT=sky130`, which calls `signoff run signoff/pfbamp_sky130.toml -D grid=full`. It ran in the project's checkout at commit 0715790, on the schematic, because `pfbamp` has no layout yet. The run holds every bench except the Monte Carlo at 77 corners, and the Monte Carlo rows over the 40 fixed samples at tt. Rows with a driver resistance run with 25 Ω in series with each input, and the input_cm rows run with the inputs at 1.377 V and at 1.377 V scaled by VDD/1.8.

## Corners

The corners are the thesis's grid of section 4.1.1 (Tables 4.1 to 4.4) and the crossings that the plan adds.

| set | corners | file |
|---|---|---|
| CI corners of the limits file | tt, slow (ss, 1.62 V, 80 °C, high passives), fast (ff, 1.98 V, 0 °C, low passives) | `signoff/pfbamp_sky130.limits.toml` |
| the project's CI corners | the worst corner of T, gain enhancement, GBW and supply current over the grid and crossings | `signoff/corners_sky130_ci.toml` |
| the rest of the grid | 42 corners: tt, ss, ff, sf and fs at 1.62, 1.8 and 1.98 V and at 0, 27 and 80 °C, passives high at ss, low at ff and typical otherwise | `signoff/corners_sky130_full.toml` |
| the rest of the crossings | 28 corners: ss against low passives, ff against high, tt, sf and fs against both, each at 1.62 and 1.98 V and at 0 and 80 °C | `signoff/corners_sky130_full.toml` |

`tuspa grid --kit sky130` writes the full file and leaves out every corner that a CI file already holds, so the run sees 77 corners, each once. The grid corners are named `PROCESS_VDD_TEMPc` (for example `ss_1v62_0c`) and the crossings `PROCESS_PASSIVES_VDD_TEMPc` (for example `ff_high_1v98_80c`).

The project's CI corners are five crossings and one grid corner.

| CI corner | row it is worst for |
|---|---|
| ff_high_1v98_80c (ff, high passives, 1.98 V, 80 °C) | loop_gain, input_cm_loop, loop_gain_rs, hysteresis, hysteresis_rs and step_settling |
| ss_low_1v62_0c (ss, low passives, 1.62 V, 0 °C) | gain_enhancement at the fixed input level |
| ss_low_1v62_80c (ss, low passives, 1.62 V, 80 °C) | input_cm_gain, at the scaled input level |
| fs_high_1v62_80c (fs, high passives, 1.62 V, 80 °C) | gbw and input_cm_gbw |
| ss_low_1v98_80c (ss, low passives, 1.98 V, 80 °C) | supply_current and input_cm_supply |
| tt_1v62_27c (tt, 1.62 V, 27 °C) | step_overshoot |

They were chosen again from this run. ss_low_1v62_80c, ss_low_1v98_80c and tt_1v62_27c replaced fs_low_1v98_80c, which drew 1.06873 mA against 1.06884 mA at ss_low_1v98_80c, and the full file now holds 41 grid corners and 27 crossings. The step's overshoot is at most 0.009 %, a numerical ripple rather than a ringing response, and its corner is kept because the plan adds the worst overshoot corner to CI. Choose the corners again from `make corners` after every change to the bias or the pair.

## Results

Every row of the specification and every project row with a bench was met on the schematic at every corner and sample. signoff judges the rows after extraction, so the verdict reads each as open (`pfbamp has no layout yet; met on the schematic`), and each stands in `signoff/pending` until the layout exists.

| row | limit | worst | where | other end | margin |
|---|---|---|---|---|---|
| gain_enhancement | at least 6 dB | 6.35 dB | ss_low_1v62_0c | 7.58 dB | 0.35 dB |
| input_cm_gain | at least 6 dB at both ends | 6.23 dB | ss_low_1v62_80c, scaled level | 7.63 dB | 0.23 dB |
| loop_gain | at most 0.75 | 0.694 | ff_high_1v98_80c | 0.645 | 0.056 |
| input_cm_loop | at most 0.75 at both ends | 0.695 | ff_high_1v98_80c, scaled level | 0.641 | 0.055 |
| loop_gain_mc | at most 0.75 in each of 40 | 0.687 | sample 21 | 0.640 | 0.063 |
| loop_gain_rs | at most 0.75 with 25 Ω | 0.717 | ff_high_1v98_80c | 0.673 | 0.033 |
| loop_gain_rs_mc | at most 0.75 with 25 Ω in each of 40 | 0.713 | sample 21 | 0.665 | 0.037 |
| offset_sigma | at most 2.5 mV | 1.390 mV | 40 samples | | 1.11 mV |
| offset_3sigma | within ±7.5 mV | −4.63 to 3.71 mV | 40 samples | | 2.87 mV |
| gbw | at least 2 GHz | 2.241 GHz | fs_high_1v62_80c | 3.098 GHz | 12 % |
| input_cm_gbw | at least 2 GHz at both ends | 2.230 GHz | fs_high_1v62_80c, scaled level | 3.106 GHz | 11.5 % |
| supply_current | at most 1.2 mA | 1.069 mA | ss_low_1v98_80c | 0.578 mA | 0.131 mA |
| input_cm_supply | at most 1.2 mA at both ends | 1.069 mA | ss_low_1v98_80c, fixed level | 0.578 mA | 0.131 mA |
| bias_settling | at most 100 ns | 57.4 ns | slow | 34.0 ns | 42.6 ns |
| powerdown_current | at most 1 µA | 0.096 µA | ff_1v98_80c | | 0.904 µA |
| hysteresis | at most 10 mV | 0.62 mV | ff_high_1v98_80c | 0.30 mV | 9.4 mV |
| hysteresis_mc | at most 10 mV in each of 40 | 0.50 mV | sample 36 | 0.34 mV | 9.5 mV |
| hysteresis_rs | at most 10 mV with 25 Ω | 0.74 mV | ff_high_1v98_80c | 0.37 mV | 9.3 mV |
| hysteresis_rs_mc | at most 10 mV with 25 Ω in each of 40 | 0.61 mV | sample 11 | 0.41 mV | 9.4 mV |
| hysteresis_slope | above 0 | 1.08 | ff_high_1v98_0c | 1.89 | |
| hysteresis_slope_mc | above 0 in each of 40 | 1.24 | sample 24 | 1.34 | |
| hysteresis_slope_rs | above 0 with 25 Ω | 1.04 | ff_high_1v98_0c | 1.80 | |
| hysteresis_slope_rs_mc | above 0 with 25 Ω in each of 40 | 1.18 | sample 24 | 1.28 | |
| step_overshoot | at most 5 %, ideal source and 25 Ω | 0.009 % | tt_1v62_27c, 25 Ω | 0 | 4.99 % |
| step_overshoot_mc | at most 5 % in each of 40 | 0.0003 % | sample 22, ideal source | 0 | 5.0 % |
| step_settling | at most 20 ns, ideal source and 25 Ω | 5.63 ns | ff_high_1v98_80c, 25 Ω | 3.07 ns | 14.4 ns |
| step_settling_mc | at most 20 ns in each of 40 | 4.76 ns | sample 21, 25 Ω | 3.58 ns | 15.2 ns |
| startup | 0.9 to 1.1 | 1.000 | every corner | 1.000 | 0.1 |

Over the 40 samples T had a mean of 0.6716 and a sigma of 0.0110 from an ideal source and 0.6970 and 0.0112 with 25 Ω, and the offset a mean of −0.462 mV and a sigma of 1.390 mV. The supply current is highest at the hot, high-supply corners with low passives (ss, fs and tt, 1.0675 to 1.0688 mA), where the bias current is highest. The gain enhancement is least at ss with low passives and 1.62 V, and with the inputs at the scaled level of 1.239 V it is 0.06 dB (0 °C) to 0.17 dB (80 °C) lower there than at the fixed level, because the tail's cascode then sits in triode (`doc/study-sky130.md`, Headroom). The block's step response is a single pole at every corner, so the settling time follows the bandwidth, and 25 Ω a side slows it by about 15 %.

The planted faults of the configuration run on every corner of the file too, and the faults check caught all six. The run read `SIGNOFF FAIL`, but only because the project rows that this run added (input_cm, the rows with 25 Ω and the step rows) were not yet listed in `signoff/pending` when it started, and each of them read "met on the schematic". With them listed the verdict is `SIGNOFF OPEN`, as in CI, with lvs open for `guard_ring` (a 'tool:' row) and the spec rows open until the layout exists. The whole run took about 40 minutes on a machine of 8 cores (spec 1303 s, faults 1066 s).

| fault | caught by | figure under the fault |
|---|---|---|
| r2_cut | spec:loop_gain/schematic | T 1.335 to 1.436 at all 77 corners |
| r2_cut_slope | spec:hysteresis_slope/schematic | least slope below 0 at 73 of 77 corners, −17.1 at fs_1v8_27c |
| startup_removed | spec:bias_settling/schematic | t90 1900 ns, the run's length, at all 77 corners |
| dummy_removed, aabb_tiling, ring_gap | `make check-geometry KIT=sky130` | as in the README |

Under r2_cut the least slope stays positive at 4 corners (up to 0.47). This run did not read the hysteresis under the fault. In the run at 00f33fa, with R1 and R2 of 2 and 12.25 strips, the hysteresis bench printed 597 to 787 mV at the 7 corners where the slope stayed positive then. Why the slope stays positive there was not looked into.

## What this run does not cover

- Extraction. Every figure is from the schematic, and signoff judges the rows after extraction once the layout exists (issues 17 and 18).
- Other driver resistances than 0 and 25 Ω, and input levels between the two ends of the range.
- More than 40 samples. The draw of 1000 samples at tt is in `doc/study-sky130.md` (Driver resistance).
