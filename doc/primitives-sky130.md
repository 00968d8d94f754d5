# Primitives on SKY130

The five primitives `pair_abba`, `guard_ring`, `mirror_cascode`, `mirror_cascode_p` and `res_array` are signed off apart from the block, in `signoff/primitives_sky130.toml`. That configuration runs drc, lvs, pex and lef on each cell, the three structure faults of the geometric check (`dummy_removed`, `ring_gap` and `aabb_tiling`), and the offset rows of the pair, with the block's CI corners tt, slow and fast. The README describes each primitive and its description file.

You run it from the project's root with

```sh
signoff run signoff/primitives_sky130.toml
```

Its verdict is `SIGNOFF OPEN`, because the lvs item of `guard_ring` is open in `signoff/pending` with a "tool:" reason (a ring around an empty core holds no device, and `make check-empty-cells KIT=sky130` stands in). Every other item passes.

## The pair's size

The standalone `pair_abba` (`prim/sky130/pair_abba.toml`) has the size of the block's pair, `amp_pair` in `block/sky130/amp_core.toml`, so that its offset rows measure the pair that the block uses. At the former size of 8 fingers of 2/0.15 µm a device, Pelgrom's law puts the difference of the two devices above 4 mV, past the 2.5 mV budget below.

| field | value |
|---|---|
| fingers of each device | 20, of 6/0.25 µm |
| rows | 5, of `D A B B A D` |
| devices in the SPICE view | 50, the 10 end dummies included |
| cell | 10.1 × 40.14 µm, 405.4 µm² |

## Offset bench

`benches/pair_offset.sp` diode-connects each device of the pair (its gate on its drain), drives 313 µA into DA and DB from ideal sources, which is a device's current in `pfbamp` at tt, and holds S at VSS. It prints `dvgs_mv`, the signed V(GA) − V(GB) in mV, which is positive when device A needs the larger gate-source voltage. The bench exits non-zero without a figure when the operating point has no solution or when either gate is not between VSS and VDD, as when a device carries no current.

| row | limit | result at tt over 40 samples |
|---|---|---|
| pair_offset_sigma | sigma at most 2.5 mV | 1.081 mV |
| pair_offset_3sigma | mean ± 3 sigma within ±7.5 mV | −3.37 to 3.11 mV (mean −0.13 mV, samples from −2.33 to 2.24 mV) |

The pair is the main part of the block's input-referred offset (1.24 of 1.40 mV of sigma by hand, see `doc/block-sky130.md`, Hand checks). The rows therefore give it the limits of the block's rows offset_sigma and offset_3sigma as its budget. Both are mismatch rows, which signoff runs at tt. The figures come from `signoff run signoff/primitives_sky130.toml` at commit 7073651, on two cores, which ended in `SIGNOFF OPEN` with only the guard ring's lvs open and took 73 s.

## Hand check

The kit's nfet_01v8 draws its mismatch in VT alone, so at equal currents the difference of the two gate-source voltages is the difference of the two devices' VT. By Pelgrom's law one finger of 6/0.25 µm has a VT sigma of 3.56 mV (`doc/block-sky130.md`, Hand checks). A device of 20 fingers then has 3.56/√20 = 0.80 mV, and the difference of two devices √2 × 0.80 = 1.13 mV.

| figure | bench | by hand | difference |
|---|---|---|---|
| sigma of `dvgs_mv`, 40 samples | 1.081 mV | 1.127 mV | −4.1 % |
| sigma of `dvgs_mv`, 300 samples | 1.103 mV | 1.127 mV | −2.2 % |

The sigma of 40 samples itself spreads by about 11 % (1/√78), and that of 300 samples by about 4 %, so both agree with the law. The 40 samples come from the sign-off run above. The 300 samples come from `signoff sim signoff/primitives_sky130.toml pair_offset --samples 300` at the same commit, with a mean of −0.05 mV.

## Bench tests

`tests/test_benches.py` (part of `make unit`) also runs `benches/pair_offset.sp` on stand-ins of ideal parts in `tests/cases/benches/pair_offset_*.sp`. Each device of a stand-in draws gm · (VGS − VT) with gm = 6 mS.

| case | expected |
|---|---|
| VT(A) − VT(B) = +2 mV, and −2 mV | `dvgs_mv` reads +2.000, and −2.000 |
| GA 10 mV above VSS, GB 10 mV below VDD | read as −542.167 and −1237.833 mV |
| GA 10 mV below VSS, GB 10 mV above VDD | refused |
| device B open | refused (only gmin carries its current) |
| no `pair_abba` in the cell file, cell file missing | refused |
| no operating point | refused |
