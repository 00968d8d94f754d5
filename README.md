# TUSPA

TUSPA is a Rust library and array compiler for matched analog structures on open PDKs. It draws every device from layers and writes GDS (with gds21), LEF (with lef21) and SPICE (with its own netlister) from one description of each cell. Its block is the differential amplifier with resistive positive feedback (R1, R2) of the thesis "Circuit Solutions to Compensate for Device Degradation in Analog Design in Scaled Technologies", chapters 3 and 4, with its constant-gm bias, start-up and power-down, on SKY130 and SG13G2.

Two primitives are built so far, both on SKY130: `pair_abba`, an ABBA common-centroid NMOS pair with end dummies in its guard ring, and `guard_ring`, a closed p-tap ring around an empty core. Everything else that the specification asks for is listed in `signoff/pending`.

## What you need

| tool | used for |
|---|---|
| Rust (cargo, edition 2024) | the compiler `tuspa` and its tests |
| `signoff` | DRC, LVS, extraction, LEF and specification checks |
| Magic, Netgen, KLayout | run by `signoff` |
| Python 3 | the stand-in check for cells without devices |
| KLayout's Python module (`$PYTHON_EXE`) | the geometric check |
| sky130A under `$PDK_ROOT` | the kit |

The project needs the `signoff` command. Its last line is the verdict, and only `SIGNOFF PASS` means that a cell is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, so the cells are not signed off yet.

## Commands

| command | what it does |
|---|---|
| `make` | builds the views of every kit into `build/` (SG13G2 is not built yet) |
| `make test` | runs the unit and case tests, builds the views, prints the pending list, runs `signoff run signoff/pfbamp_sky130.toml`, the empty-cell check and the geometric check |
| `make bench` | times `tuspa build` of `pair_abba` and `guard_ring` (target: under 0.1 s) and the geometric check of `pair_abba` (target: well under 10 s), per run |
| `make check-empty-cells KIT=sky130` | compares Magic's extraction of `guard_ring` with its schematic |
| `make check-geometry KIT=sky130` | proves rings, centroids and dummies on every built primitive of the kit |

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

## guard_ring

`guard_ring` is a closed p-tap ring, 0.41 µm wide, with licon, li, mcon and metal 1 on all four sides, around a core of `width` by `height` µm. Its only port is VSS. The core must be at least 0.63 µm on each side, so that the implant hole keeps its spacing.

## Sign-off on SKY130

These figures come from `signoff run signoff/pfbamp_sky130.toml` at commit 250256d, whose views equal the committed ones.

| check | pair_abba | guard_ring |
|---|---|---|
| drc (KLayout deck and Magic full rules) | pass | pass |
| lvs | pass, 20 devices and 6 ports | open (see below) |
| pex | pass, 22.8 fF of wiring | pass, 0 fF |
| lef | pass, 6 pins | pass, 1 pin |
| area | 80.353 µm² | 24.705 µm² |

The verdict is `SIGNOFF OPEN`. Every row of the specification fails for want of the block, and each stands in `signoff/pending`. The lvs item of `guard_ring` is open because signoff's lvs refuses an analog cell whose schematic holds no device, and a ring around an empty core has none. Its pending row starts with "tool:", and `make check-empty-cells KIT=sky130` stands in. It passes when Magic's extraction has the schematic's ports in order and neither netlist holds a device.

## Geometric check

Sign-off extracts R and C only, so LVS passes a cell whose guard ring is open or whose rows are tiled AABB. The geometric check `checks/geometry.py` reads the built GDS and proves the matching structure itself. You run it on every primitive of a kit with

```sh
make check-geometry KIT=sky130
```

which reads `kind` and `name` from each description in `prim/sky130/` and checks `build/gds/sky130/NAME.gds`. On one cell you run

```sh
$PYTHON_EXE checks/geometry.py --kit sky130 --kind pair_abba --cell pair_abba build/gds/sky130/pair_abba.gds
```

The kind is one of `pair_abba`, `mirror_cascode`, `res_array` and `guard_ring`. The check looks up every layer by its name (for example `poly.drawing` or `met1.label`) in the kit's own KLayout layer file, `$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp`, and `--layers FILE` gives it another one. It flattens the cell and extracts it with KLayout, one device per finger, with diffusion, poly, tap, licon, li, metal 1, metal 2 and their vias connected and the labels on li, metal 1 and metal 2 naming the nets. A row is one diffusion polygon, and a resistor strip is poly under `poly.res` with its two heads outside it.

| kind | proofs |
|---|---|
| every kind | The tap merges into one polygon with one hole, every gate and strip body lies in that hole, and the ring's net carries VSS for a p-tap (under PSDM) or VDD for an n-tap (under NSDM, inside NWELL). `guard_ring` has only these proofs. |
| `pair_abba` | The two devices are the gate nets, other than the ring's, of the gates between the row ends, and there must be two. In each row by itself their gate centroids lie within 5 nm, and they have equal gate counts and equal gate area. The first and last gate of each row is a dummy, with its gate on the ring's net, the L of the other gates and the row's pitch to its neighbour. |
| `mirror_cascode` | In each row, the gates off the ring's net are grouped by gate net and by the diffusion nets that not every gate of the row shares, so that reference and output devices, bottom and cascode, fall into separate groups. All group centroids lie within 5 nm, and the row ends are dummies as in the pair. A mirror may have a ratio, so counts are not compared. |
| `res_array` | The first and last strip are dummies, with both heads on the ring's net. Every strip has the same width and length. Strips joined through unlabelled nets form one series resistor, strips between the same two labelled nets one parallel resistor, and the centroids of all resistors lie within 5 nm. |

The row's pitch is the most common centre spacing of its inner gates, the smaller one on a tie. A row of a mirror, or an array, with fewer than two groups or resistors has nothing to match and fails.

The check prints one line per proof, such as `geometry: pair_abba: row 1: GA centroid 4550 nm, GB 4550 nm: pass`, and ends with `geometry: CELL: PASS` or `geometry: CELL: FAIL (N proofs failed)`. It exits 0 only on PASS. A missing or unreadable GDS, a missing cell, an unknown kit or kind, a layer file without a needed layer, a cell with no devices (pair and mirror) or no strips (array), and any error inside the check end in FAIL.

`tests/test_geometry.py`, run by `make unit`, draws small cells with KLayout from the sketches in `tests/cases/geometry/` into a temporary folder and runs the check on each. The cases cover every proof, with AABB and BBAA rows, an AABB/BBAA tiling over two rows, centroids 5 nm apart (pass) and 10 nm apart (fail), a 0.1 µm gap in the ring, a ring with two holes, end dummies that are missing, longer, off pitch or not tied, and resistor arrays without end strips or a common centroid.
