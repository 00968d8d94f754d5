# TUSPA

TUSPA is a Rust library and array compiler for matched analog structures on open PDKs. It draws every device from layers and writes GDS (with gds21), LEF (with lef21) and SPICE (with its own netlister) from one description of each cell. Its block is the differential amplifier with resistive positive feedback (R1, R2) of the thesis "Circuit Solutions to Compensate for Device Degradation in Analog Design in Scaled Technologies", chapters 3 and 4, with its constant-gm bias, start-up and power-down, on SKY130 and SG13G2.

Three primitives are built so far, all on SKY130: `pair_abba`, an ABBA common-centroid NMOS pair with end dummies in its guard ring, `mirror_cascode`, a cascoded current mirror in an NMOS and a PMOS form, and `guard_ring`, a closed p-tap ring around an empty core. Everything else that the specification asks for is listed in `signoff/pending`.

## What you need

| tool | used for |
|---|---|
| Rust (cargo, edition 2024) | the compiler `tuspa` and its tests |
| `signoff` | DRC, LVS, extraction, LEF and specification checks |
| Magic, Netgen, KLayout | run by `signoff` |
| Python 3 | the stand-in check for cells without devices |
| sky130A under `$PDK_ROOT` | the kit |

The project needs the `signoff` command. Its last line is the verdict, and only `SIGNOFF PASS` means that a cell is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, so the cells are not signed off yet.

## Commands

| command | what it does |
|---|---|
| `make` | builds the views of every kit into `build/` (SG13G2 is not built yet) |
| `make test` | runs the unit and case tests, builds the views, prints the pending list, runs `signoff run signoff/pfbamp_sky130.toml` and the empty-cell check |
| `make bench` | times `tuspa build` of `pair_abba` and `guard_ring` and prints the time per run (target: under 0.1 s) |
| `make check-empty-cells KIT=sky130` | compares Magic's extraction of `guard_ring` with its schematic |

CI runs `.ci/run`, which calls `make test` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

`tuspa build --kit sky130` reads every description in `prim/sky130/`, or the files you name, and writes `build/gds/sky130/CELL.gds`, `build/views/sky130/CELL.spice` and `build/views/sky130/CELL.lef`. Each view is written to a scratch folder first and moved into place only when every cell has been built, so a refused description leaves no file behind. The SPICE and LEF views are committed in `views/sky130/`, and signoff's `rebuilt` check holds them equal to freshly built ones.

## Describing a pair

A pair is described in a TOML file. The sign-off size is in `prim/sky130/pair_abba.toml`:

```toml
kind = "pair_abba"
name = "pair_abba"
w = 2.0                  # finger width, um
l = 0.15                 # gate length, um
fingers = 8              # fingers of each device, over all rows
rows = 2
pattern = "D A B B A D"  # first row; each next row swaps A and B
```

Each A or B in the pattern is one unit of fingers that share a drain, with source at both of its ends. The compiler splits the fingers evenly over the rows and units, so a unit holds `fingers / (rows × units per row)` fingers, and that count must be even. D is a one-finger dummy of the same L and pitch. Its gate is tied to VSS through li to the ring, and both of its diffusions are on S.

You are refused, with a message and a non-zero exit, when:

- the kit is unknown (for example `--kit nokit`),
- a size is off the 5 nm grid,
- `w` is under 0.42 µm (diff/tap.2) or `l` is under 0.15 µm (poly.1a),
- a row does not begin and end with D, or its A and B units have no common centroid (for example `D A A B B D`),
- the finger count is odd, does not split evenly, or puts an odd count in each unit.

Every limit has a case just past it and a case just inside it in `tests/cases/`.

## pair_abba

The A gates are contacted by poly bars above each row and the B gates by bars below it. Each row has three metal-2 tracks (DA on top, S in the middle, DB at the bottom) with a via from every metal-1 source-drain column to its own track. Metal-1 straps beside the rows join the rows: GA, S and DA on the left, GB, S and DB on the right. Where the finger is narrow, the bars move away from the diffusion so that the three tracks still fit over the metal-1 columns. A p-tap ring with contacts on all four sides encloses it all and carries VSS, which is also the body of every finger.

| port | function |
|---|---|
| DA, DB | drains of devices A and B |
| GA, GB | gates of devices A and B |
| S | common source, and both diffusions of every dummy |
| VSS | guard ring, body, dummy gates |

The SPICE view has one `sky130_fd_pr__nfet_01v8` instance per finger, dummies included, and no `m=`. Magic's extraction also writes one device per finger, so mismatch is drawn per finger in both.

## mirror_cascode

`mirror_cascode` is a wide-swing cascoded current mirror. The reference side R has a bottom device MR under its cascode MCR, and the output side O has MO under MCO. The bottom gates are tied to IN, which is the drain of MCR, and the cascode gates are the port VC. You bias VC so that the bottom devices stay in saturation, about one gate-source voltage plus one saturation voltage above the rail. The NMOS form feeds the amplifier's tail from the bias, and the PMOS form serves the constant-gm bias.

```toml
kind = "mirror_cascode"
name = "mirror_cascode"
channel = "n"                 # "n" (rail VSS) or "p" (rail VDD)
w = 2.0                       # finger width, um
l = 0.5                       # gate length of every finger, um
rows = 1                      # every row repeats the pattern
pattern = "D O R O O R O D"   # ratio 1:2
```

Each R or O in the pattern is one unit of four fingers on one diffusion, with the columns rail, X, drain, X, rail between them. The two outer fingers are bottom fingers and the two inner ones are cascode fingers, so every unit ends on the rail and neighbouring units share a rail column. The ratio of the mirror is the count of O units to R units in a row. D is a one-finger dummy of the same L and pitch, with its gate and both diffusions on the rail.

| port | function |
|---|---|
| IN | reference current input, drain of MCR and every bottom gate |
| OUT | output current, drain of MCO |
| VC | cascode gates |
| VSS or VDD | rail: bottom sources, body, guard ring and dummy gates |

The nodes between the bottom devices and their cascodes are XR and XO. The SPICE view has one `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` instance per finger and no `m=`. Instances are named MR and MO for bottom fingers, MCR and MCO for cascode fingers and MD for dummies, each with a running number. Magic's extraction also writes one device per finger.

The bottom gates are contacted by poly bars above each row, and the cascode gates by bars below it. Five metal-2 tracks run over each row (IN, XR, the rail, XO and OUT from top to bottom), with a via from every metal-1 source-drain column to its own track. Metal-1 straps beside the rows join the rows. On the left are IN (which the bottom-gate strips reach, so the bottom gates join IN there), XR and the rail, which is joined to the ring. On the right are VC, XO and OUT. The NMOS form sits in a p-tap ring on VSS. The PMOS form sits in an n-tap ring on VDD, under an n-well that covers the ring and everything inside it.

You are refused, with a message and a non-zero exit, when:

- the kit is unknown,
- a size is off the 5 nm grid,
- `w` is under 0.42 µm (diff/tap.2) or `l` is under 0.15 µm (poly.1a),
- `channel` is neither `n` nor `p`,
- `rows` is 0,
- a row does not begin and end with D, holds a unit other than R, O and D, or gives R and O no common centroid (for example `D R R O O D` or `D O O R O D`),
- the description is garbled, lacks a field or has one that the mirror does not know.

Every limit has a case just past it and one just inside it in `tests/cases/mirror_*.toml`.

## guard_ring

`guard_ring` is a closed p-tap ring, 0.41 µm wide, with licon, li, mcon and metal 1 on all four sides, around a core of `width` by `height` µm. Its only port is VSS. The core must be at least 0.63 µm on each side, so that the implant hole keeps its spacing.

## Sign-off on SKY130

These figures come from `signoff run signoff/pfbamp_sky130.toml` on the branch that added `mirror_cascode`, with views equal to the committed ones.

| check | pair_abba | mirror_cascode | mirror_cascode_p | guard_ring |
|---|---|---|---|---|
| drc (KLayout deck and Magic full rules) | pass | pass | pass | pass |
| lvs | pass, 20 devices and 6 ports | pass, 26 devices and 4 ports | pass, 18 devices and 4 ports | open (see below) |
| pex | pass, 22.8 fF of wiring | pass, 35.5 fF | pass, 39.8 fF | pass, 0 fF |
| lef | pass, 6 pins | pass, 4 pins | pass, 4 pins | pass, 1 pin |
| area | 80.353 µm² | 135.43 µm² | 104.41 µm² | 24.705 µm² |

The verdict is `SIGNOFF OPEN`. Every row of the specification fails for want of the block, and each stands in `signoff/pending`. The lvs item of `guard_ring` is open because signoff's lvs refuses an analog cell whose schematic holds no device, and a ring around an empty core has none. Its pending row starts with "tool:", and `make check-empty-cells KIT=sky130` stands in. It passes when Magic's extraction has the schematic's ports in order and neither netlist holds a device.
