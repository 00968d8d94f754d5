# TUSPA

TUSPA is a Rust library and array compiler for matched analog structures on open PDKs. It draws every device from layers and writes GDS (with gds21), LEF (with lef21) and SPICE (with its own netlister) from one description of each cell. Its block is the differential amplifier with resistive positive feedback (R1, R2) of the thesis "Circuit Solutions to Compensate for Device Degradation in Analog Design in Scaled Technologies", chapters 3 and 4, with its constant-gm bias, start-up and power-down, on SKY130 and SG13G2.

Four primitives are built so far, all on SKY130: `pair_abba`, an ABBA common-centroid NMOS pair with end dummies in its guard ring, `mirror_cascode`, a cascoded current mirror in an NMOS and a PMOS form, `res_array`, poly-resistor strips with end dummies in their guard ring, interdigitated in one row or each resistor in a row of its own, and `guard_ring`, a closed tap ring around an empty core. They are signed off in a configuration of their own (see `doc/primitives-sky130.md`). The block `pfbamp` is built on SKY130 as a schematic (`amp_core`, `amp_pfb`, `amp_open`, `bias_cgm` and `pfbamp`) and meets every row that has a bench on the schematic at the 77 corners of the thesis's grid and its crossings and over 40 mismatch samples (see `doc/block-sky130.md`, `doc/corners-sky130.md` and the sizing study `doc/study-sky130.md`). Its cores `amp_core`, `amp_pfb` and `amp_open`, its bias `bias_cgm` and the top cell `pfbamp` are laid out and clean in DRC and LVS, and extracted with wire resistance (see `doc/block-sky130.md`, Layout). `tuspa design` chooses R1 and R2 by the thesis's method and the specification's rows (see `doc/design-method.md`). Everything else that the specification asks for is listed in `signoff/pending`.

## What you need

| tool | used for |
|---|---|
| Rust (cargo, edition 2024) | the compiler `tuspa` and its tests |
| `signoff` | DRC, LVS, extraction, LEF and specification checks |
| Magic, Netgen, KLayout | run by `signoff` |
| ngspice | the benches in `benches/`, run by `signoff`, the hand checks (`make hand-checks`) and the AC check of the two-node model in `cargo test` |
| Python 3 | the loop-gain bench and the stand-in check for cells without devices |
| KLayout's Python module (`$PYTHON_EXE`) | the geometric check |
| sky130A under `$PDK_ROOT` | the kit |

The project needs the `signoff` command. Its last line is the verdict, and only `SIGNOFF PASS` means that a cell is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, so the cells are not signed off yet.

## Commands

| command | what it does |
|---|---|
| `make` | builds the views and the corner grid of every kit into `build/` (SG13G2 is not built yet) |
| `make test` | runs the unit and case tests, builds the views and the block's own extraction, prints the pending list, runs `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/pfbamp_sky130.toml`, the empty-cell check, the geometric check and the hand checks |
| `make pex KIT=sky130` | extracts `pfbamp`, `amp_open` and `bias_cgm` with Magic (`signoff extract -D pex=`) and writes each with the supply pieces that the wells link joined, with `pex/join_supplies.py`, into `build/pex/sky130/`, the netlists that signoff simulates (`tests/test_join_supplies.py` is part of `make unit`) |
| `make bench` | times `tuspa build` of `pair_abba` and `guard_ring` (target: under 0.1 s) and the geometric check of `pair_abba`, per run |
| `make pictures` | renders `doc/pictures/CELL.png` of every cell in `PICTURES` from its built GDS with `doc/pictures/render.py` (see `doc/pictures/README.md`) |
| `make check-gain-schematic` | runs the dc bench on schematics only at the CI corners and both input levels and fails when the gain enhancement is under 6 dB; it stood in for signoff's mixed-view gain items until `pfbamp` had a layout and is no longer part of `make test` (`tests/test_gain_schematic.py` is part of `make unit`) |
| `make check-empty-cells KIT=sky130` | compares Magic's extraction of `guard_ring` with its schematic |
| `make check-geometry KIT=sky130` | proves rings, centroids and dummies on every built primitive of the kit, and on the primitives and groups inside every block that has a layout |
| `make test-loop` | runs the loop-gain bench on hand-made netlists of ideal parts (part of `make unit`) |
| `make test-benches` | runs every ngspice bench of `benches/` on stand-ins of ideal parts behind the kit's tt header, against hand values and refusals (part of `make unit`) |
| `make hand-checks` | runs five ngspice decks at tt that compare a resistor strip, the mirror's ratio, and the block's T, GBW, offset sigma, supply current and t90 with their hand values, `tests/hand_rs.py`, which compares the growth of T with a 25 and a 50 Ω source with its model, and `tests/hand_step.py`, which compares the step's rise time with the ac bench's bandwidth (see `doc/block-sky130.md`) |
| `make char KIT=sky130` | characterises `amp_open` at every corner of the grid and in 40 samples with `signoff sim`, writes `design/sky130/core.csv` and runs `tuspa design $(DESIGN_ARGS)` on it (`JOBS`, default 2, sets signoff's cores; `DESIGN_ARGS` defaults to `--gbw-margin 0.1 --max-strips 24 --rs-max 25 --t-margin 0 --gain-margin-db 0.1 --extraction-shift 0.005 --sample-sigmas 3.5`) |
| `make drive KIT=sky130` | runs `char/drive.sp` with `signoff sim` at the CI corners and at both ends of the input common mode, and prints the block's input and output resistance and its input current (see `doc/block-sky130.md`, Driving the block) |
| `make wiring KIT=sky130` | extracts `amp_core`, `amp_pfb` and `amp_open` with `signoff extract`, runs `char/wiring.py` on each for XP, XN, OUTP, OUTN and the inner nodes of the resistor strips, and prints a table of their wiring capacitance in fF (`tests/test_wiring.py` is part of `make unit`) |
| `make extracted-core KIT=sky130` | runs `loop_x`, `dc_x` and `ac_x` of `signoff/xcore_sky130.toml` with `signoff sim` at the CI corners, on the extracted `amp_pfb` and `amp_open` beside the schematic `bias_cgm` and then on the schematics, and prints T, the gain enhancement and GBW of both side by side (`JOBS` sets signoff's cores); it is a characterisation, not a sign-off |
| `make test-xcore-table` | runs `char/xcore_table.py`, the printer of that table, on hand-made run folders (part of `make unit`) |
| `make test-char` | runs `char/core_csv.py` on fake run folders and the char deck on stand-ins behind the kit's tt header (part of `make unit`) |
| `signoff sim signoff/pfbamp_sky130.toml BENCH --schematic` | runs one bench of `benches/` on the schematic at the CI corners and 40 samples, while you work; it is not a sign-off |
| `tuspa design --kit sky130` | chooses R1 and R2 from `design/sky130/core.csv` and writes `design/sky130/feedback.toml` (the core file comes from `make char`) |
| `tuspa grid --kit sky130` | writes the thesis's corner grid and the crossings, less the CI corners, to `signoff/corners_sky130_full.toml` (`--out` writes another file) |
| `make corners KIT=sky130` | builds the views and runs `signoff run signoff/pfbamp_sky130.toml -D grid=full`, the sign-off at the CI corners and every corner of the full file; it took about 40 minutes on 8 cores at 0715790 and is not part of CI |

CI runs `.ci/run`, which calls `make test` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

`tuspa build --kit sky130` reads every description in `prim/sky130/` and then in `block/sky130/`, or the files you name. It writes `build/gds/sky130/CELL.gds`, `build/views/sky130/CELL.spice` and `build/views/sky130/CELL.lef` for each primitive and for each block that has a `[layout]` table, and `build/views/sky130/CELL.spice` for every other block. A block's GDS is hierarchical: one structure for each placed cell, with the port labels in the top structure only. Each view is written to a scratch folder first and moved into place only when every cell has been built, so a refused description leaves no file behind. The SPICE and LEF views are committed in `views/sky130/`, and signoff's `rebuilt` check holds them equal to freshly built ones.

## Corner files

`signoff/pfbamp_sky130.toml` includes three corner files. The locked limits file holds the CI corners tt, slow and fast, and `signoff/corners_sky130_ci.toml` holds the corners that the project adds to CI once the full grid has shown where the rows are worst: the worst corner of T, gain enhancement (at each end of the input common-mode range), GBW, supply current and step overshoot, five crossings and one grid corner (`doc/corners-sky130.md`). The third file is `signoff/corners_sky130_$grid.toml`. By default `grid` is `none`, whose file holds no corner, so a run sees the CI corners only. With `-D grid=full` it reads `signoff/corners_sky130_full.toml` as well.

| corners | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| grid (thesis, section 4.1.1) | tt, ss, ff, sf, fs | 1.62, 1.8 and 1.98 V | 0, 27 and 80 °C | high at ss, low at ff, typical otherwise |
| crossings | ss, ff, tt, sf, fs | 1.62 and 1.98 V | 0 and 80 °C | low at ss, high at ff, low and high at tt, sf and fs |

`tuspa grid --kit sky130` writes the full file from the 45 grid corners and the 32 crossings. It leaves out every corner whose process, supply, temperature and passives equal those of a CI corner in either file, so signoff never runs a corner twice. Today the file holds 41 grid corners and 27 crossings, and the CI files hold the other 4 grid corners and 5 crossings. Grid corners are named PROCESS_VDD_TEMPc (`ss_1v62_0c`) and crossings PROCESS_PASSIVES_VDD_TEMPc (`ff_high_1v62_80c`). A comment above each grid corner gives its code and number in Table 4.4 of the thesis. The codes are built from Tables 4.1 to 4.3, because Table 4.4 prints corners 31 and 32 as nPtD and nPtV where nPtd and nPtv are meant. At commit 5523b2a, `signoff sim signoff/pfbamp_sky130.toml power --schematic --samples 0 -D grid=full -j 2` ran the power bench at 77 corners.

When you add corners to the CI file, rerun `tuspa grid --kit sky130` and commit the full file with it. `make views` writes a fresh copy to `build/corners/corners_sky130_full.toml`, and signoff's `rebuilt` check holds the committed file equal to it.

You are refused, with a message and a non-zero exit, when:

- the kit is unknown (`--kit nokit`) or not built yet (`--kit sg13g2`),
- the limits file or the CI file is missing or garbled,
- the limits file names another kit, includes a file or holds no corner,
- the CI file holds anything but `[[corner]]` entries,
- a corner has a key other than `name`, `process`, `vdd`, `temp`, `res` and `cap`, a process other than tt, ss, ff, sf and fs, or passives that the kit does not name,
- two CI corners share a name or all their conditions,
- a CI corner has the name of a grid corner or crossing but other conditions.

The cases are in `tests/cases/corners/`, and `tests/corners.rs` runs them.

## Describing a pair

A pair is described in a TOML file. The sign-off size, which is also the block's pair, is in `prim/sky130/pair_abba.toml`:

```toml
kind = "pair_abba"
name = "pair_abba"
w = 6.0                  # finger width, um
l = 0.25                 # gate length, um
fingers = 20             # fingers of each device, over all rows
rows = 5
pattern = "D A B B A D"  # first row; each next row swaps A and B
```

Each A or B in the pattern is one unit of fingers that share a drain, with source at both of its ends. The compiler splits the fingers evenly over the rows and units, so a unit holds `fingers / (rows × units per row)` fingers, and that count must be even. D is a one-finger dummy of the same L and pitch. Its gate is tied to VSS through li to the ring, and both of its diffusions are on S.

The optional fields `w_a` and `w_b` give device A or B a finger width of its own in µm, and each defaults to `w`, which the dummies keep. Where two neighbouring fingers differ in width, the diffusion's edge steps 0.25 µm (poly.7) from the wider gate, and the contacts of the column between them keep to the narrower width. The step must also stand 0.075 µm (poly.4) from the narrower gate, so the gates of such a pair are drawn on a wider pitch (0.575 µm instead of 0.53 µm at L = 0.25 µm). The fault `pair_narrow` uses `w_b`.

You are refused, with a message and a non-zero exit, when:

- the kit is unknown (for example `--kit nokit`),
- a size is off the 5 nm grid,
- `w`, `w_a` or `w_b` is under 0.42 µm (diff/tap.2), or `l` is under 0.15 µm (poly.1a),
- a row does not begin and end with D, or its A and B units have no common centroid (for example `D A A B B D`),
- the finger count is odd, does not split evenly, or puts an odd count in each unit.

Every limit has a case just past it and a case just inside it in `tests/cases/`.

## pair_abba

The A gates are contacted by poly bars above each row and the B gates by bars below it. Each row has three metal-2 tracks (DB on top beside the A bars, S in the middle, DA at the bottom beside the B bars) with a via from every metal-1 source-drain column to its own track. Each drain runs beside the other device's gates, whose swing is in phase with it, so the gain does not multiply that coupling. Every second row is drawn upside down, so that the bars facing each other across a gap between rows carry one gate net. Metal-1 straps beside the rows join the rows: GA, S and DA on the left, GB, S and DB on the right. Where the finger is narrow, the bars move away from the diffusion so that the three tracks still fit over the metal-1 columns. A p-tap ring with contacts on all four sides encloses it all and carries VSS, which is also the body of every finger. Every strap but the sources runs out through the top of the ring on metal 2, and the two source straps out through the bottom, so a block can land a via2 on each port outside the ring.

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

## Describing a resistor array

A resistor array is described in the same way. The sign-off size is in `prim/sky130/res_array.toml`:

```toml
kind = "res_array"
name = "res_array"
w = 1.41                     # strip width, um
l = 3.15                     # body length between the contact heads, um
pattern = "d A B B A d"      # one token a strip, left to right; d is a dummy strip

[[resistor]]
name = "A"
ends = ["PA", "MA"]
connect = "series"

[[resistor]]
name = "B"
ends = ["PB", "MB"]
connect = "parallel"
```

Every strip is one `sky130_fd_pr__res_high_po` of width `w` and body length `l`. A series resistor joins its strips end to end from left to right, through its top and bottom heads in turn, and its inner nodes are named `A_1`, `A_2` and so on. A parallel resistor has every top head on its first end and every bottom head on its second. The ports are the ends of every resistor in the order listed, then VSS.

You can leave out `pattern` and give each `[[resistor]]` its value in `strips` instead, and the compiler then makes the pattern. It spreads half of each resistor's strips evenly over the left half of the array, with the resistor listed first ahead on a tie. The right half is the mirror image of the left, and a dummy strip is placed at each end, so the centroid of every resistor is at the middle. For example, `strips = 4` for A and `strips = 2` for B give `d A B A A B A d`.

A value between whole strips is made of unit strips too, so every strip keeps the size of the others. The compiler takes n, the largest even whole number not above the value v, and puts n strips in series. The rest, v − n, is made of g groups in series after them, each group of k strips in parallel, where k is the smallest of 2, 4 and 8 for which g = (v − n) · k is whole within 10⁻⁹. The resistor then takes n + g · k strips.

| `strips` | made of | strips taken |
|---|---|---|
| 4.5 | 4 in series and one group of 2 | 6 |
| 12.25 | 12 in series and one group of 4 | 16 |
| 12.125 | 12 in series and one group of 8 | 20 |
| 0.5 | one group of 2 | 2 |
| 13 from the feedback file | 12 in series and two groups of 2 | 16 |
| 11 | 11 in series, one of them in the middle slot | 11 |

The series strips of a resistor are spread over the left half and mirrored as one part. Each group puts k/2 strips on each side next to the middle, so every part has its centroid at the middle, and so has the whole resistor. An odd whole count puts its odd strip in the middle slot. Only one resistor of an array can do that, which suits a lone resistor such as the bias's R0. A value from the feedback file never takes the middle slot, because R1 and R2 come in pairs, so an odd count from the file is made with two groups of 2. You write a whole count as an integer and a fraction as a float (`strips = 4.5`). A float that is a whole number, such as 12.0, counts as whole. A parallel resistor takes a whole count.

The chain of a series resistor B with n series strips and g groups runs through the nodes of its first end, `B_1` to `B_(n+g-1)` and its second end. The series strips come first, from left to right, and group i then joins `B_(n+i-1)` to `B_(n+i)` with all of its strips in parallel. A group strip takes the sides that a series strip in the same place of the chain would take, so every inner node stays on one side. Its instance is named by resistor, group and strip, so `strips = 4.5` for B gives `XRB1 PB B_1` to `XRB4 B_3 B_4` and then `XRB_1_1 B_4 MB` and `XRB_1_2 B_4 MB`.

Fine steps cost strips. A value with a group of 8 takes at least 8 more strips, and 1.875 takes 15 groups of 8, which is 120 strips.

With `arrangement = "rows"`, each resistor stands in a row of its own instead, the first listed at the top, with a dummy strip at each end of every row and every row centred on one vertical axis. A row holds half of the series strips, then the odd strip or the groups, then the other half, so the chain runs from the first end at the left to the second end at the right, and each resistor has its centroid on the axis. For example, `strips = 4.5` for A gives the row `d A A A A A A d`, whose third and fourth strips are the group of two, and the chain runs `PA`, `A_1`, `A_2`, then the group to `A_3`, then `A_4` and `MA`. Since each resistor has a row of its own, any number of them can have an odd count. Rows stand `row_space` apart, head to head. The rows arrangement needs `strips` for every resistor, and it takes no `pattern`, `track_space` or `track_width`. `tests/cases/res_rows.toml` holds resistors of 4.5, 3, 2 in parallel and 5 strips.

A value can also come from the file `design/KIT/feedback.toml` that `tuspa design` writes (see Choosing R1 and R2). The resistor then names the key `"r1_strips"` or `"r2_strips"`, and the description names the file:

```toml
feedback = "design/sky130/feedback.toml"

[[resistor]]
name = "A"
ends = ["R1P1", "R1P2"]
connect = "series"
strips = "r1_strips"
```

| field | meaning |
|---|---|
| `w`, `l` | strip width and body length between the contact heads, µm |
| `pattern` | one token a strip, left to right, with `d` for a dummy strip (left out when the resistors give `strips`) |
| `feedback` | path of the feedback file relative to where you run tuspa (normally the project's root), given exactly when a resistor names a key |
| `track_space` | space between the rows of metal-2 tracks beyond the heads, µm (optional; at least 0.14, m2.2) |
| `track_width` | width of those tracks, µm (optional; at least 0.28, the via2 and its metal-2 enclosure) |
| `arrangement` | `interleaved` (the default) or `rows` |
| `row_space` | space between the rows of the rows arrangement, from head to head, µm (optional; at least 0.21, poly.2) |
| `[[resistor]]` `name`, `ends` | token of the resistor and its two end nets |
| `[[resistor]]` `connect` | `series` or `parallel` |
| `[[resistor]]` `strips` | the value in strips (an even or odd count, or a fraction such as 4.5), or `"r1_strips"` or `"r2_strips"` to take it from the feedback file |

You are refused, with a message and a non-zero exit, when:

- the kit is unknown,
- a size is off the 5 nm grid,
- `w` is not one of 0.35, 0.69, 1.41, 2.85 and 5.73 µm (rpm.1b to rpm.1f),
- `l` is under 0.51 µm,
- the pattern does not begin and end with `d`, or has a `d` inside,
- a token has no `[[resistor]]`, or a `[[resistor]]` has no strip,
- the strips of a resistor do not have their centroid at the middle of the array (for example `d A A B B d`),
- a port is named like an inner node, or the description has an unknown key,
- the description gives both a pattern and `strips`, or gives no pattern and leaves out `strips` for a resistor,
- a value of `strips` is zero or negative, or is not made of whole strips and groups of 2, 4 or 8 (12.3 is refused, and the message names 12.25 and 12.375 as the nearest values that are),
- two resistors have odd whole counts, a parallel resistor has a fraction, or `strips` is neither a number nor one of the two keys,
- a resistor names a key and the description gives no `feedback`, or `feedback` is given and no resistor names a key,
- `arrangement` is neither `interleaved` nor `rows`, the rows arrangement is given a pattern, `track_space` or `track_width`, or lacks `strips` for a resistor, or `row_space` is given without it,
- `row_space` is off the grid or under 0.21 µm.

`tuspa build` reads the feedback file and refuses it, with a message that names the file, when:

- the file is missing or is not TOML, or it lacks one of `kit`, `unit_ohm`, `r1_strips`, `r2_strips`, `r1_ohm`, `r2_ohm`, `window_r2_ohm` and `asymptote_r2_ohm`,
- its `kit` is not the kit of the build,
- `r1_strips` or `r2_strips` is not a number above zero that whole strips and groups of 2, 4 or 8 make, or `unit_ohm` is not above zero,
- `r1_strips_used` or `r2_strips_used`, where the file has them, differs from the strips that the value takes,
- `r1_ohm` or `r2_ohm` differs from its strips × `unit_ohm` by more than 0.0005 Ω × (strips + 1), which is as far as rounding every value to 0.001 Ω can move it,
- `r2_ohm` lies outside `window_r2_ohm` (an edge counts as inside), or `window_r2_ohm` is not two numbers, low then high,
- `r2_ohm` is not above `asymptote_r2_ohm`.

`tuspa design` tries only values that can be built this way, so the build takes every choice that it writes. The cases are `tests/cases/res_strips*.toml` and `tests/cases/res_feedback*.toml`, with the feedback files in `tests/cases/feedback/`. Each limit of the file has a case just past it and one just inside it.

The width rule follows Magic's tech file, which extracts only those five widths as kit devices. The KLayout deck checks no resistor width. The length limit is Magic's too. Magic reads the body 0.16 µm shorter than the 66/13 marker, and its DRC wants the body at least 0.35 µm long, so a body of 0.50 µm fails with "xhrpoly resistor width < 0.35um". Magic's device generator offers 0.50 µm as its least length all the same.

## res_array

The strips stand side by side at a pitch of `w` + 0.21 µm (poly.2 between precision resistors). Each body is covered by one 66/13 rectangle exactly, and each head runs 2.08 µm past it, so that Magic's head region (which it grows 0.08 µm into the body) is the 2.16 µm of licon.1c + li.5. A head holds 0.19 × 2.0 µm licon slots 0.52 µm apart, which gives the slot counts of rpm.1g to rpm.1k, and is covered by li, mcon and a metal-1 pad. Beyond the heads, each net of a side has its own metal-2 track, and a metal-1 stub with a via joins each head to its track. Series links between strips that are not neighbours run this way. Tracks that do not overlap share a row, the shortest nearest the heads, and rows stand `track_space` apart (0.14 µm, m2.2, unless the description gives more). Tracks are `track_width` wide (0.28 µm unless the description gives more), and a wider track lowers the resistance of a long series link. Tracks are wide and long enough for a via2 anywhere along them, so a block can land on every port track from metal 3. When the pattern is made from strip counts, the series runs are spread over the array and the groups of parallel strips stand next to the middle, so that the tracks joining a group's heads stay short. RPM, NPC and PSDM enclose the strips by 0.2, 0.095 and 0.11 µm (rpm.3 to rpm.5), and PSDM covers the whole ring so that the ring's implant and the resistor's merge. The p-tap ring stays 0.48 µm from the strips (poly.9) and carries VSS. The dummy heads are tied to it on li.

In the rows arrangement every inner node joins the heads of neighbouring strips on one side of one row, so a metal-1 bridge over the 0.21 µm between their pads joins them, and no track is drawn. A port takes a metal-2 pad over the heads of its end, with vias down to their metal-1 pads, and the pad is its pin, so a block lands on it from metal 3. The rows stand one under the other, their heads `row_space` apart, and the dummy heads of a row shorter than the widest are tied to the ring on li across the space beside it. This keeps every series link a bridge of a fraction of a micrometre, where the interleaved row joins strips that stand far apart by long tracks. In `amp_pfb` it took the wiring capacitance of the 42 inner nodes of RL, R1 and R2 from 295.5 to 103.9 fF (see `doc/block-sky130.md`, Extracted core).

| port | function |
|---|---|
| ends of each resistor | in the order listed, on metal-2 tracks, or on metal-2 pads over their heads in rows |
| VSS | guard ring, substrate pin of every strip, both heads of each dummy |

The SPICE view has one instance per strip, dummies included (for example `XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.15`), and no `m=`. Magic extracts each strip as `sky130_fd_pr__res_high_po_1p41` with `l=3.15`, the drawn body length, so the netlist writes the drawn `w` and `l`. At tt and 27 °C one strip of the sign-off size is 1003.4 Ω in ngspice (`make hand-checks` at commit 6674481, deck `tests/cases/spice/res_strip.sp`), and 1003.4 Ω from the model's equations (325 Ω/sq over a body of 3.397 by 1.409 µm, 221.0 Ω for the head, and the body's temperature coefficient from 30 °C).

## guard_ring

`guard_ring` is a closed p-tap ring, 0.41 µm wide, with licon, li, mcon and metal 1 on all four sides, around a core of `width` by `height` µm. Its only port is VSS. The core must be at least 0.63 µm on each side, so that the implant hole keeps its spacing.

## Describing a block

A block joins primitives, other blocks and single kit transistors into one subcircuit. A block with a `[layout]` table is also laid out (see Laying out a block), and `tuspa build` then writes its GDS and LEF beside its SPICE view. A block without one gets its SPICE view only. You keep block descriptions in `block/KIT/`, where `tuspa build --kit KIT` reads them after the primitives in `prim/KIT/`. A file whose `kind` is `block` is read as a block wherever it lies, so you can also name it on the command line. The blocks are resolved once every file has been read, so an instance can name a cell from any file of the same build.

```toml
kind = "block"
name = "pfb_core"
ports = ["INP", "INN", "OUTP", "OUTN", "NBIAS", "PD", "VDD", "VSS"]

[[prim]]
kind = "pair_abba"
name = "pfb_pair"
w = 5.0
l = 0.15
fingers = 16
rows = 2
pattern = "D A B B A D"

[[instance]]
name = "pair"
cell = "pfb_pair"
pins = { DA = "OUTN", DB = "OUTP", GA = "XP", GB = "XN", S = "TAIL", VSS = "VSS" }

[[device]]
name = "header"
type = "pfet"
d = "VH"
g = "PD"
s = "VDD"
b = "VDD"
w = 5.0
l = 0.15
fingers = 8
```

The whole case, with its feedback resistors, tail and loads, is `tests/cases/block/pfb_core.toml`.

| field | meaning |
|---|---|
| `name` | cell name, of letters, digits and `_`, not beginning with a digit |
| `ports` | ports of the subcircuit, in order |
| `[[prim]]` | a primitive that the block owns, with exactly the fields of its own description file |
| `[[instance]]` `name`, `cell` | an instance of a primitive or a block |
| `[[instance]]` `pins` | the net on each port of the cell, by port name |
| `[[device]]` `name`, `type` | a kit transistor, `nfet` (`sky130_fd_pr__nfet_01v8`) or `pfet` (`sky130_fd_pr__pfet_01v8`) |
| `[[device]]` `d`, `g`, `s`, `b` | nets of drain, gate, source and body |
| `[[device]]` `w`, `l` | finger width and gate length, µm |
| `[[device]]` `fingers` | number of fingers, each written as its own instance |
| `[[group]]` `name` | a matched group: devices of the block drawn as one row in one ring (see Laying out a block) |
| `[[group]]` `devices` | the device of each letter of the pattern, for example `{ A = "mn1", B = "mn2" }` |
| `[[group]]` `pattern` | one letter a finger, left to right, with the dummy D at each end |
| `[[group]]` `down` | nets of the row that leave its ring downward; the others leave upward |

A primitive of a block is built with every check of its own kind. A resistor array of a block can take R1 and R2 from the feedback file in the same way as its own description file. `tests/cases/block/feedback_core.toml` is `amp_core` with its pattern made from `strips`, 4 for each load and R1 and R2 from the test file `tests/cases/feedback/good.toml`. The SPICE view `build/views/KIT/NAME.spice` defines the block's own primitives first, as their own views write them, and then the block. An instance is written as `X` and its name, with its nets in the port order of its cell. A device is written as one line a finger, named `X<name>_1`, `X<name>_2` and so on, for example `Xheader_1 VH PD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15`. No line carries `m=`. A block that uses another block does not repeat it, so you give the simulator the SPICE view of every cell. `tuspa build` prints a line such as `tuspa: pfb_core: 60 devices (block, no layout yet)` for each block without a layout, or `tuspa: amp_core: 176 devices (block), 63.02 x 105.755 um` for one with a layout, counting every kit device at every level below it.

You are refused, with a message and a non-zero exit, when:

- the kit is unknown, the description is garbled, or it has a field that a block, instance, device or primitive does not know (`m` among them),
- a cell, instance, device or net name is not made of letters, digits and `_`, or a cell name begins with a digit,
- a net begins with a digit or is named `gnd` in any case, since ngspice reads `0` and `gnd` as its ground,
- two nets of a block differ only in case, which SPICE reads as one net,
- an instance names a cell that no file of the build describes, leaves a port of its cell without a pin, or names a pin that its cell does not have,
- a device's `type` is neither `nfet` nor `pfet`,
- `w` or `l` is off the 5 nm grid, `w` is under 0.42 µm (diff/tap.2) or `l` is under 0.15 µm (poly.1a),
- `fingers` is 0,
- two instances, devices or groups of a block share a name in any case, or an instance would share its SPICE name with a finger of a device (an instance `tie_1` beside a device `tie`),
- a device stands in two groups, a group's letter is not one capital letter, is D or names no device, its devices differ in type, `w`, `l`, body or gate net, its pattern lacks a dummy at either end, has a dummy inside or counts a device's letter unlike its fingers, its devices do not share one centroid, or the dummies that the compiler puts inside move a centroid off the middle of the row,
- a net in `down` is not a net of the group's row,
- two cells share a name in any case, across all primitive and block files and the primitives that blocks own,
- a port is listed twice, or no instance or device of the block uses it,
- a block instances itself, directly or through other blocks,
- a primitive fails a check of its own kind (for a resistor array, also a check of its feedback file), with a message that names the block and the primitive.

Every limit has a case just past it and one just inside it in `tests/cases/block/`, and those of groups in `tests/cases/block_group/`, which `tests/block_group.rs` runs.

### Laying out a block

```toml
[layout]
tiers = [["header"], ["res"], ["pair"], ["tail"]]
mirror = [["XP", "XN"], ["OUTN", "OUTP"], ["FN", "FP"]]
```

| field | meaning |
|---|---|
| `tiers` | instance and device names, the top tier first and each tier left to right; every instance and device stands in exactly one tier |
| `gap` | space between the cells, µm (default 3, at least 1.27) |
| `mirror` | pairs of nets whose wiring mirrors about the block's axis, the first net left of it |
| `labels` | inner nets that get a label in the top structure as the ports do, so that a bench can name them (`bias_cgm` labels PG, NG and SU); `CELL/NET` names a net inside a placed block and labels it `XCELL_NET`, as the flat netlist names it (`pfbamp` labels `bias/PG` as `Xbias_PG`) |

The tiers stand one below the other on one vertical axis, with the middle cell of a tier (or the gap between its middle two) on the axis. Every cell keeps its own guard ring. A device becomes a plain row of its fingers, named `BLOCK_DEVICE` (`amp_core_header`), with its gate strapped on the left and its drain on the right, in a p-tap ring on its body for an nfet and an n-tap ring in an n-well for a pfet. A source on the body's net joins the ring.

A group becomes one row of its own, named `BLOCK_GROUP` (`bias_cgm_beta`), with a finger for each letter of its pattern and a dummy for each D. The first finger starts on its source. Each next finger turns so that it shares its left column with its neighbour, and where the two fingers share no net, the compiler puts a dummy gate between them. Every dummy has its gate on the body's net, contacted below the row and tied down to the ring on li, and is written in the netlist as `X<group>_dummy_1` and so on, with its two columns as drain and source. The gates of the devices are contacted above the row and strapped on the left. Each source-drain net has a metal-2 track over the row and a vertical strap beside it. The gate, the sources and the body's net stand on the left, the body's net outermost and joined to the ring, and the drains on the right. The straps stand two strap pitches apart, so that each net may leave the ring upward or downward on metal 2 and two neighbouring nets can still run side by side on metal 3. In a tier you name the group, not its devices.

The block wires its cells above them. Each primitive offers its ports as metal-2 pins: the pair's and the mirror's straps run out through their rings, and the array's tracks beside the strip heads or, in rows, its pads over the end heads. For each net, the pins that share a column are joined by one run on metal 3, and a run on metal 4 joins the columns where there are more. Runs of different nets keep the kit's spaces, and runs on metal 4 keep four widths apart where there is room. The rings of one supply are joined by metal-1 bridges between cells one above the other. Every port, and every net in `labels`, gets a label in the top structure, on a run of its net or on a copy of one of its pins or ring sides. A block's GDS holds one structure for each placed cell, without labels, and the block's structure with its labels.

A placed block, such as `amp_pfb` and `bias_cgm` in `pfbamp`, offers the cell above one pin for each of its ports, the pin nearest the other cells' pins of that net, since its own wiring joins the rest. Its supplies come as the metal-1 sides of its rings. The block compiler puts a metal-2 stub with a via on the side nearest the other cells, where neither the stub nor a straight run from it to the block's edge meets other metal, and wires the supplies from these stubs as it wires signal nets.

You are also refused, with a message and a non-zero exit, when:

- a tier names no instance, device or group of the block, names a device that a group draws, a cell stands in two tiers or in none, or `[layout]` has a field it does not know,
- `gap` is off the 5 nm grid or under 1.27 µm (nwell.2a, since a tier may hold a PMOS row in its n-well),
- `mirror` names a net that has no pin, or `labels` names a port or a net that has no pin,
- an instance places a block that has no layout,
- a device's or a group's row would take the name of a cell that exists,
- a supply ring has no ring of its net straight above or below it to bridge to, with no other ring between or within a metal-1 space beside the bridge, or a pin is too short for a via2,
- a placed block's ring has no free place for a stub, or `labels` names a net inside a cell that is not placed or has no wire on metal 3 or 4 there,
- a net cannot be wired (the router joins each net's columns by straight runs only, so a fixed pin whose run meets another net's run is refused; `tests/block_layout.rs` keeps such a case as a known miss).

The cases are in `tests/cases/block_layout/`, and `tests/block_layout.rs` runs them.

## Sign-off on SKY130

The primitives are signed off in `signoff/primitives_sky130.toml`, apart from the block (see `doc/primitives-sky130.md`). These figures come from `signoff run signoff/primitives_sky130.toml` and `make check-geometry KIT=sky130` at commit 7073651, whose views equal the committed ones.

| check | pair_abba | mirror_cascode | mirror_cascode_p | res_array | guard_ring |
|---|---|---|---|---|---|
| drc (KLayout deck and Magic full rules) | pass | pass | pass | pass | pass |
| lvs | pass, 50 devices and 6 ports | pass, 26 devices and 4 ports | pass, 18 devices and 4 ports | pass, 6 devices and 5 ports | open (see below) |
| pex | pass, 104.2 fF of wiring | pass, 36.2 fF | pass, 40.5 fF | pass, 7.9 fF | pass, 0 fF |
| lef | pass, 6 pins | pass, 4 pins | pass, 4 pins | pass, 5 pins | pass, 1 pin |
| geometric check | pass | pass | pass | pass | pass |
| offset, 40 samples at tt | sigma 1.081 mV, mean ± 3 sigma −3.37 to 3.11 mV | | | | |
| area | 405.414 µm² | 161.01 µm² | 121.66 µm² | 122.79 µm² | 24.705 µm² |

The block is signed off in `signoff/pfbamp_sky130.toml`. Its five laid-out cells pass drc, lvs, pex with wire resistance and lef, and the geometric check proves every pair, array, mirror and group inside them.

| check | amp_core | amp_pfb | amp_open | bias_cgm | pfbamp |
|---|---|---|---|---|---|
| drc (KLayout deck and Magic full rules) | pass | pass | pass | pass | pass |
| lvs | pass, 172 devices and 11 ports | pass, 172 devices and 9 ports | pass, 172 devices and 9 ports | pass, 76 devices and 5 ports | pass, 248 devices and 7 ports |
| pex (`parasitics = "rc"`) | pass, 334.2 fF | pass, 338.5 fF | pass, 334.2 fF | pass, 341.5 fF | pass, 716.0 fF |
| lef | pass | pass | pass | pass, 5 pins | pass, 7 pins |
| area | 6017 µm² | 6017 µm² | 6017 µm² | 3267 µm² | 9812 µm² |

These come from `signoff run signoff/pfbamp_sky130.toml -j 4` at commit 1a2b9f5 and `make check-geometry KIT=sky130` at commit 8c8027c. signoff simulates every row on the project's own extraction, Magic's netlist with the supply pieces that the wells link joined (`make pex`, see `doc/block-sky130.md`, Extraction). After extraction every row of the specification and every project row is met at the CI corners and over the 40 samples, except gbw (1.50 to 1.99 GHz) and its input_cm row. They stand in `signoff/pending` with their figures, so the verdict is `SIGNOFF OPEN`. The faults check catches all five planted faults of the block on the extracted `pfbamp`: `r2_cut` on loop_gain, `r2_cut_slope` on hysteresis_slope, `startup_removed` on bias_settling, `pair_narrow` on offset_3sigma and `output_short` on lvs. `doc/block-sky130.md` tables the rows (Results after extraction).

The primitives' verdict is `SIGNOFF OPEN` too. The lvs item of `guard_ring` is open because signoff's lvs refuses an analog cell whose schematic holds no device, and a ring around an empty core has none. Its pending row starts with "tool:", and `make check-empty-cells KIT=sky130` stands in. It passes when Magic's extraction has the schematic's ports in order and neither netlist holds a device.

## Geometric check

Sign-off extracts R and C only, so LVS passes a cell whose guard ring is open or whose rows are tiled AABB. The geometric check `checks/geometry.py` reads the built GDS and proves the matching structure itself. You run it on every primitive of a kit with

```sh
make check-geometry KIT=sky130
```

which reads `kind` and `name` from each description in `prim/sky130/` and checks `build/gds/sky130/NAME.gds`. On one cell you run

```sh
$PYTHON_EXE checks/geometry.py --kit sky130 --kind pair_abba --cell pair_abba build/gds/sky130/pair_abba.gds
```

The kind is one of `pair_abba`, `mirror_cascode`, `res_array`, `guard_ring` and `group`, or `block` for the primitives and groups placed in a block (see Blocks below). The check looks up every layer by its name (for example `poly.drawing` or `met1.label`) in the kit's own KLayout layer file, `$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp`, and `--layers FILE` gives it another one. It flattens the cell and extracts it with KLayout, one device per finger, with diffusion, poly, tap, licon, li, metal 1 to metal 4 and their vias connected and the labels on li and metal 1 to metal 4 naming the nets. A row is one diffusion polygon, and a resistor strip is poly under `poly.res` with its two heads outside it.

| kind | proofs |
|---|---|
| every kind | The tap merges into one polygon with one hole, li and metal 1 over the tap each form one polygon with one hole too, every gate and strip body lies in the tap's hole, and the ring's net carries VSS for a p-tap (under PSDM) or VDD for an n-tap (under NSDM, inside NWELL). `guard_ring` has only these proofs. |
| `pair_abba` | The two devices are the gate nets, other than the ring's, of the gates between the row ends, and there must be two. In each row by itself their gate centroids lie within 5 nm, and they have equal gate counts and equal gate area. The first and last gate of each row is a dummy, with its gate on the ring's net, the L of the other gates and the row's pitch to its neighbour. |
| `mirror_cascode` | In each row, the gates off the ring's net are grouped by gate net and by the diffusion nets that not every gate of the row shares, so that reference and output devices, bottom and cascode, fall into separate groups. All group centroids lie within 5 nm, and the row ends are dummies as in the pair. A mirror may have a ratio, so counts are not compared. |
| `group` | The row's devices are found as in the mirror, by gate net and by the diffusion nets that not every gate shares, with the gates on the ring's net left out as dummies. The group is one row. The gate centroids of all devices lie within 5 nm of each other and within 5 nm of the middle between the two end dummies, and the row ends are dummies as in the pair. |
| `res_array` | The first and last strip are dummies, with both heads on the ring's net. Every strip has the same width and length. Strips joined through unlabelled nets form one series resistor, and strips between the same two labelled nets one parallel resistor. The centroid of every resistor lies within 5 nm of the middle of the array, halfway between the first and last strip, so that all resistors share one centroid. |

The row's pitch is the most common centre spacing of its inner gates, the smaller one on a tie. A row of a mirror with fewer than two groups has nothing to match and fails, and so does an array whose strips are all dummies.

The check prints one line per proof, such as `geometry: pair_abba: row 1: GA centroid 5050 nm, GB 5050 nm: pass`, and ends with `geometry: CELL: PASS` or `geometry: CELL: FAIL (N proofs failed)`. It exits 0 only on PASS. A missing or unreadable GDS, a missing cell, an unknown kit or kind, a layer file without a needed layer, a cell with no devices (pair and mirror) or no strips (array), and any error inside the check end in FAIL.

You can compare the centroids that the check prints with a hand calculation. In `pair_abba` the gate pitch is 530 nm (0.25 µm of gate, 0.17 µm of contact and 0.055 µm of licon.11 on each side), and a row of 10 gates starts 280 nm into its diffusion, so the gate centres sit at 405 + 530·i nm. The A gates are i = 1, 2, 7 and 8 and the B gates i = 3 to 6, whose mean i is 4.5 for both, which puts both centroids at 2790 nm from the diffusion's left edge. That edge lies 2260 nm into the 10100 nm wide cell, so both centroids are at 5050 nm, as the check prints. Drawn as AABB, the A gates are i = 1 to 4 and the B gates i = 5 to 8, so the centroids move to 3990 and 6110 nm, which the fault `aabb_tiling` must read. In the other built cells the printed centroids equal half the cell's width: 12540 nm in `mirror_cascode` (25.08 µm), 9475 nm in `mirror_cascode_p` (18.95 µm) and 5770 nm in `res_array` (11.54 µm).

Three planted faults in `signoff/primitives_sky130.toml` run the check on a patched copy of the project and must make it fail: `dummy_removed` drops the left end dummy of every pair row, `aabb_tiling` draws the pair's rows as AABB while the description still reads ABBA, and `ring_gap` opens every tap ring by 0.1 µm. Each patch in `tests/faults/` says in its first lines that it is a deliberate test bug. The pattern check of the compiler cannot see the first two. With each patch applied to a copy at commit 21c47e7, `signoff run signoff/pfbamp_sky130.toml --only lvs,drc` passed lvs for all three and drc for the first two. drc reports the 0.1 µm gap as spacing errors.

`tests/test_geometry.py`, run by `make unit`, draws 94 small cells and the blocks of 24 more cases with KLayout from the sketches in `tests/cases/geometry/` into a temporary folder and runs the check on each. The cases cover every proof, with AABB and BBAA rows, an AABB/BBAA tiling over two rows, centroids 5 nm apart (pass) and 10 nm apart (fail), a 0.1 µm gap in the ring, a ring with two holes, end dummies that are missing, longer, off pitch or not tied, and resistor arrays without end strips or a common centroid. The group cases hold devices of a 1:2 ratio, NMOS and PMOS, one device and three, one device moved 5 nm (pass) or 10 nm (fail) off the others, devices together but 300 nm off the middle because of a dummy inside on one side, two rows, and a group placed in a block. It also builds `block/sky130/amp_core.toml` and proves its pair, array and tail, once as built and once with a 0.2 µm slice cut from the pair's ring tap under its intact li and metal 1, which must fail, and `block/sky130/bias_cgm.toml`, whose groups and R0 must pass. It also builds `tests/cases/res_strips_three.toml`, `tests/cases/res_feedback.toml`, `tests/cases/res_strips_mixed.toml` and `tests/cases/res_feedback_fraction.toml` with `target/release/tuspa`, whose patterns are made from strips, and must see every resistor of each at the middle of the array. The last two hold series strips and groups of parallel strips in one resistor, which the check joins through their unlabelled inner nodes. A case whose build fails ends in FAIL.

### Blocks

A block's GDS holds one struct for each primitive, placed by translation, and a block inside a block puts its primitives one level further down. Only the top struct carries labels. With `--kind block` the check proves the primitives and groups that you name with `--instance KIND:CELL`, where KIND is `pair_abba`, `res_array`, `mirror_cascode` or `group`:

```sh
$PYTHON_EXE checks/geometry.py --kit sky130 --kind block --cell amp_core \
  --instance pair_abba:amp_pair --instance res_array:amp_res --instance mirror_cascode:amp_tail build/gds/sky130/amp_core.gds
```

The check finds every placement of each named cell at any depth below the top cell and takes the cell's bounding box in the top cell's coordinates. It then flattens and extracts the whole top cell, so that the block's labels name the nets, and runs the proofs of the cell's kind on what lies inside each box. Gates, rows and strip bodies count when they lie wholly inside it, and the layers, the ring's tap, li and metal 1 among them, are clipped to it. Each line names the placement by its origin in µm, as in `geometry: amp_core: amp_pair at (0, 0): ring: tap is one polygon with 1 hole: pass`.

A resistor of an array placed in a block ends on every head net that is labelled or that has conductor outside the placement's box, because the block labels its own ports only. A net that stays inside the box is an inner series node. A `res_array` checked by itself still ends on its labelled nets only.

The check fails when a named cell has no placement below the top cell, when `--kind block` comes without `--instance`, and on an unknown KIND, a value that is not KIND:CELL, a cell named twice or `--instance` with another kind.

`make check-geometry` also proves every block that has a `[[cell]]` with a non-empty layout in `signoff/pfbamp_KIT.toml` (its own `layout`, or else the one in `[library]`) and a description `block/KIT/NAME.toml` of kind "block". `checks/block_instances.py` prints the block's name, its layout and its `--instance` arguments, which name every primitive of kind `pair_abba`, `res_array` or `mirror_cascode` that the block reaches through its `[[instance]]` cells at any depth, from its own `[[prim]]` entries, those of other blocks or the kit's in `prim/KIT/`, and the row cell `BLOCK_GROUP` of every `[[group]]` of the block and of the blocks it reaches, as kind `group`. It fails on a missing or garbled file, an instance of an unknown cell, a block that instances itself, a cell described twice (a group's row cell among them) and a laid-out block with nothing to prove. Today it proves `amp_core`, `amp_pfb` and `amp_open`, each with its pair, array and tail mirror, `bias_cgm` with its groups `bias_cgm_beta` and `bias_cgm_mirror` and its array `bias_r0`, and `pfbamp` with all of these through `amp_pfb` and `bias_cgm`.

The block cases of `tests/test_geometry.py` place sketched primitives as sub-cells and move their labels up into the top cell. They cover a core of a pair, an array and a mirror in which the node between two resistors leaves the array on metal 3 and an output is labelled on metal 4, the same node kept inside the array or run on metal 3 to the box's edge (an inner node) or to 5 nm past it (an end), the core placed inside another block, two placements of one pair with either ring unlabelled, and each refusal above. In `tap_cut_under_strap` a 0.2 µm slice is removed from the tap of the pair's ring under intact li and metal 1, and the check must fail reading "tap is one polygon with 0 holes". `tests/test_block_instances.py`, also run by `make unit`, runs `checks/block_instances.py` on 18 small sets of descriptions.

## Loop-gain bench

`benches/loop.py` measures T, the DC loop gain of the positive feedback, and prints it as `abeta = VALUE`. signoff runs it once for each corner and Monte Carlo sample with

```toml
[[bench]]
name = "loop"
cell = "pfbamp"
command = "python3 benches/loop.py --cell pfbamp --vcm 1.377"
```

The bench reads the netlist in `$SIGNOFF_NETLIST` and flattens the cell into its leaves, which are the element lines and the instances of subcircuits that the file does not define, such as the kit's transistors. Nets take hierarchical names joined with dots (`x1.XP`). A pair finger is an `M` element, or a leaf whose subcircuit name holds `fet` or `mos`, with its gate on XP or XN. That is a net whose last component, after `.`, `_` or `/`, is XP or XN, or one of its RC pieces such as `x1_XP__2` or `x1_XP__label0xt7` in Magic's resistance extraction. The bench moves every such gate to LOOP_GP or LOOP_GN and drives these from B sources at the mean of XP and XN plus or minus half of LOOP_VT. Where only pieces of a net are left, the lowest-numbered piece stands for the net. The common-mode loop stays closed and the differential loop is open at DC, so the pair sits at its balanced point even when T is above 1.

The deck in `$SIGNOFF_DIR/loop.sp` includes `$SIGNOFF_HEADER` and the edited copy `$SIGNOFF_DIR/CELL_loop.spice`, sets VDD to `$SIGNOFF_VDD`, PD to 0 and both inputs to the common mode, and solves two operating points with LOOP_VT at +vt and −vt. T is the change of XP − XN divided by 2·vt, so positive feedback reads positive and the offset of a mismatch sample cancels. ngspice's output is kept in `$SIGNOFF_DIR/loop.log`.

| option | meaning | default |
|---|---|---|
| `--cell` | subcircuit to measure | `pfbamp` |
| `--vcm` | input common mode, V | required |
| `--cm-scale` | 0 holds the inputs at `--vcm`, 1 at `--vcm` × `$SIGNOFF_VDD` / `--vdd-nominal` (a VDD-referenced driver), as the deck benches' `cm_scale` | `$SIGNOFF_CM_SCALE`, else 0 |
| `--vdd-nominal` | nominal supply for `--cm-scale`, V | 1.8 |
| `--rs` | driver resistance in series with each input, Ω (0 connects the source directly) | `$SIGNOFF_RS`, else 0 |
| `--vt` | test voltage of each injection, V | 0.001 |
| `--iterations` | Newton iterations allowed to the direct solution and to the solution that closes gmin stepping | 300 |
| `--step-iterations` | Newton iterations allowed to each gmin or source step | 200 |
| `--gmin-steps` | gmin steps of one decade each, down to ngspice's gmin of 1 pS, or 1 for ngspice's dynamic gmin stepping | 1 |
| `--source-steps` | equal source steps from zero to the full supplies | 50 |
| `--bias` | bias cell that feeds the cell's NBIAS and NCAS, placed in the deck as XBIAS with its ports matched by name (NBIAS, NCAS, PD, VDD, VSS) | none |
| `--bias-netlist` | file that defines the `--bias` cell, included in the deck | none |

A cell with an NBIAS or NCAS port needs `--bias` and `--bias-netlist`, which go together. This is how you measure `amp_pfb` alone, whose netlist from signoff holds no bias, for example with `--cell amp_pfb --bias bias_cgm --bias-netlist build/views/sky130/bias_cgm.spice`. A missing file, a file without the cell, and a bias cell with a port missing or one outside those five are refused.

A row's `at = { rs = 25 }` or `at = { cm_scale = 1 }` reaches the bench as `SIGNOFF_RS` or `SIGNOFF_CM_SCALE`, which the two options take as their defaults, so the rows loop_gain_rs and input_cm_loop run the same bench entry as loop_gain. A `--cm-scale` outside 0 to 1 is refused.

The deck passes the four counts to ngspice as `.options itl1 itl2 gminsteps srcsteps`. ngspice tries the direct solution first, then gmin stepping and then source stepping, so the counts bound every operating point. Each count must be a positive integer. The bench refuses an iteration count below 100, because ngspice raises it to 100 without a word, and a source step count of 1, because ngspice then steps adaptively and no count bounds the number of steps. One gmin step is ngspice's own default, dynamic gmin stepping, which shrinks its step after each failed step and gives up when the step falls under its floor, so it ends after a bounded number of steps of at most `--step-iterations` each. It is the default because the fixed decade steps failed where it converges: on the resized SKY130 bias, 58 of 77 corners needed gmin stepping, the fixed steps failed at up to 5 of them and ngspice then fell back to a transient operating point, which read T 5 % low at fs, 1.8 V, 80 °C (0.652 against 0.689). Dynamic gmin stepping, followed where it failed by 50 source steps, solved each of the 17 decks that had failed (runs of ngspice-45 on the decks that signoff wrote, with the `.options` line edited). Under signoff's start-up file, the direct solution of the SKY130 schematic at the slow corner needs 109 iterations, and mismatch samples 5, 6 and 31 converge only by source stepping. Sample 5 converges with 15, 20, 30 and 50 source steps but not with 10 or 12, so the defaults leave room on both counts. These counts were found by running ngspice-45 by hand on the decks that `signoff sim signoff/pfbamp_sky130.toml loop --schematic -j 2` wrote at commit 4d5a46b, with the `.options` line edited. That run itself met `loop_gain` at 0.712392 (fast) and `loop_gain_mc` at 0.731936 (sample 14), as the bench at commit 2c669a4 did, and no sample moved by more than 0.00025.

The bench exits with status 1 and prints no `abeta` line when an environment variable or file is missing, when the netlist holds a line it cannot read, an instance whose node count differs from its subcircuit's ports, `m=` or parameters on an instance of a subcircuit in the file, or an unbalanced `.subckt` and `.ends`, when the cell is not defined or has a port other than INP, INN, OUTP, OUTN, PD, VDD and VSS, when either side has no finger or its fingers sit on two different XP (or XN) nets, and when ngspice reports an error, a singular matrix or failed source stepping, falls back to a transient operating point, prints no number or exits non-zero. A transient operating point ends where a fixed run stops, which need not be a DC solution. When the counts run out, ngspice reports failed source stepping, so the run fails. It reads `.param`, `.model` and `.global` cards, and element lines of types R, C, L, D, V, I, M, B, E, G and X. It refuses `.include` and `.lib`, because it cannot follow them, and subcircuit parameters.

`tests/test_loop.py` runs the bench on the netlists in `tests/cases/loop/`, which are built from level-1 NMOS fingers with an ideal tail. Each file gives its hand calculation. The flat case with T = 0.6 reads 0.599999, the case with T = 1.3 reads 1.3, the same circuit with R2 taken to the opposite output reads −0.599999, and the hierarchical twin reads as the flat one. With `--rs 1000`, or with `SIGNOFF_RS` set to 1000, the flat case reads 1.04762 against 1.0476 by hand, and `SIGNOFF_CM_SCALE` of 1 and 0.5 at 1.62 V puts the inputs at 1.08 and 1.14 V. A side branch with a diode of 5 mV thermal voltage, written as a B source, needs steps to converge. With both iteration counts at 100 it converges in 4 source steps and fails in 3. With two gmin steps and two source steps it converges at 142 iterations a step and fails at 141, or, at 100 a step, converges at 121 iterations for the solution that closes gmin stepping and fails at 120. Other cases cover gate pieces, extraction-style names, a nested B source, the counts written to the deck and every refusal above.

## Choosing R1 and R2

`tuspa design` reads one row per corner or mismatch sample of the open core (A_DC, R_in, R_out, gm, RL, one strip's resistance and the pair's capacitances), applies the voltage-amplifier and differential models of the thesis, sections 3.1.3 and 3.1.4, with the search of section 3.2, and then chooses R1 and R2 in unit strips, whole or in steps down to an eighth of a strip (see Describing a resistor array), so that T, the gain enhancement and GBW hold their rows at every row with margin. GBW comes from a two-node model of the gate and output nodes with the Miller Cgd. You run the models alone on the thesis's worked case with

```sh
tuspa design amplifier --a-dc 10 --r-in 10e6 --r-out 200 --r1 100 --r2 800
```

which printed the asymptote of 699.991 Ω, the bounds of (3.42) of 699.991 Ω exact and 800 Ω approximate, R2max of 72.0 MΩ and H_DC = 81.99 at commit 3ea1c10. `doc/design-method.md` describes the input and output files, every check, the results on Tables 3.3 to 3.5 and 4.6 of the thesis, and the ngspice AC run that the two-node model is compared with. `tuspa build` takes R1 and R2 from the file that `tuspa design` writes when a resistor array names `r1_strips` or `r2_strips` (see Describing a resistor array).

The rows come from `make char KIT=sky130`. It runs the deck `char/core.sp` through `signoff sim` on its own configuration, `signoff/char_sky130.toml`, so that the corners of the grid and the 40 mismatch samples are signoff's own, and `char/core_csv.py` reads every run into `design/sky130/core.csv`. The deck feeds `amp_open` from its own `bias_cgm` with both inputs at 1.377 V, and it measures A_DC, R_out and gm in separate steps at the ports, so A_DC and gm·R_out check each other. `make char` then runs `tuspa design` with the arguments in `DESIGN_ARGS`. They hold GBW 10 % above its row in the model for the layout's wiring, place T at tt inside a budget for a driver of 25 Ω a side, 3.5 σ of T over the samples and 0.005 of T for extraction, and keep R1 and R2 to at most 24 strips a side. At commit 0715790 the 117 rows gave a = gm·R_out from 6.041 (ss_low_1v62_80c) to 6.571 (ff_high_1v98_80c), ±4.2 % about the middle, and the chooser took R1 = 2.25 and R2 = 15 strips, with T at tt of 0.6714 inside its band of 0.6658 to 0.6731. `tuspa build` reads them from `design/sky130/feedback.toml`. `doc/design-method.md` describes the measurement and the budget, and `doc/study-sky130.md` the sizing around it.
