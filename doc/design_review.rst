=============
Design review
=============

This table follows each finding of the design review of the plan from its
failing case to the test or run that covers it, so you can see which risks of
the pfbamp block are still open. When a part lands that covers a finding,
replace "Not yet" in its row with the test or run and the command that starts
it, and add a row for every later finding.

The severities are those of the design review of the plan. Section and
equation numbers refer to the thesis "Circuit Solutions to Compensate for
Device Degradation in Analog Design in Scaled Technologies".

The project has built the four primitives on SKY130: ``pair_abba``,
``mirror_cascode`` (an NMOS cell and a PMOS cell, ``mirror_cascode_p``),
``res_array`` and ``guard_ring``, signed off in
``signoff/primitives_sky130.toml``. Every cell of the block, ``amp_core``,
``amp_pfb``, ``amp_open``, ``bias_cgm`` and the top cell ``pfbamp``, is laid
out by the block compiler (``doc/block-sky130.md``, Layout, Bias layout and
Top cell layout). signoff's drc, lvs, pex and lef pass for every laid-out
cell except the lvs of ``guard_ring``, and the geometric check
``make check-geometry KIT=sky130`` passes on the five primitives and on every
pair, array, mirror and group inside the blocks. signoff judges every row on
the extracted ``pfbamp``, and after extraction every row is met at the CI
corners and over 40 samples except gbw and gain_enhancement and their
input_cm rows (``doc/block-sky130.md``, Results after extraction). On the
schematic every row was met at the 77 corners of the thesis's grid and its
crossings (``doc/corners-sky130.md``). The sizing study is
``doc/study-sky130.md``, and the thesis's method is built as ``tuspa design``
(see ``doc/design-method.md``). The findings carry the numbers 1 to 26 of the
design review of the plan across all its sections. Findings 1, 2, 3, 5 and 7
are covered on SKY130, 6 and 4 by their planted faults on the extracted
block, and 8 in part. Of the later cases, 9 to 14 and 16 to 21 are covered on
SKY130, 24 on SKY130 except its planted fault, 22 by the built check on the
laid-out blocks and by its planted case, and 15 and 23 to 26 are open until
the SG13G2 block exists. Finding 3 (GBW set by the gate node) is covered by
its row, which the extracted block misses. The rows name the part and the
issue that will cover what is left, and each open item stands in
``signoff/pending``.

Findings of the design review
=============================

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down current flows through RL, R2 and R1 into the inputs.
     - PD is high and the tail is off while the driver holds INP and INN at
       their common mode. Each side still conducts from VDD through RL, R2
       and R1 into its input pin. On SKY130 at 1.8 V with Vcm = 0.9 V,
       RL = 1 kΩ, R1 = 0.7 kΩ and R2 = 2.3 kΩ, the review reports 0.45 mA
       from a deck, against the 1 µA row.
     - High
     - One PMOS header, shared by both RL, is off in power-down. It carries
       only common-mode current and leaves T and the differential gain
       unchanged. Its on-resistance counts in the common-mode budget.
       ``amp_open`` gets the same header, and the pd bench holds the inputs
       at their common mode.
     - On the schematic. ``amp_core`` (the core of ``amp_pfb`` and
       ``amp_open``) holds one header of 8 fingers of 5/0.15 µm, gated by
       PD. ``benches/pd.sp`` holds both inputs at 1.367 V and prints
       ``ipd_ua``, at most 1.29 nA at the three CI corners in
       ``signoff run signoff/pfbamp_sky130.toml`` (see
       ``doc/block-sky130.md``). The header is laid out in ``amp_core`` as a
       PMOS row of its own in an n-well inside an n-tap ring on VDD, and
       signoff's lvs matches it. Not yet after extraction of the whole block:
       the row ``pfbamp_sky130:spec:powerdown_current`` stays in
       ``signoff/pending`` until ``pfbamp`` has a layout (issue 18).
   * - 2
     - The loop-gain bench can read a latched loop as stable.
     - The fault ``r2_cut`` sets T = 1.3. With the broken gates biased at the
       closed-loop gate voltage, the closed loop has three operating points.
       On a latched one the incremental loop gain is below 1 (0.57 for a
       tanh-shaped pair at T = 1.3), and the fault passes. A Monte Carlo
       sample with T above about 1.15 passes the same way.
     - High
     - The rewired gates are driven at the common mode of XP and XN plus and
       minus half the test voltage. The common-mode loop stays closed and the
       differential loop is open at DC, which holds the pair at its balanced
       point. T is the slope from two injections of opposite sign, and every
       gate piece of an RC-extracted net is rewired. A test netlist with
       T = 1.3 must read above 1, and a hysteresis row (an up and down DC
       sweep) is added.
     - On the schematic. ``benches/loop.py`` with ``tests/test_loop.py``
       (the netlist with T = 1.3 reads 1.3, and the gate pieces XP__1 and
       XP__2 both move), run by ``make unit``. The project rows
       ``hysteresis``, ``hysteresis_mc``, ``hysteresis_slope`` and
       ``hysteresis_slope_mc`` run ``benches/hysteresis.sp``, and
       ``hysteresis_rs`` and its kin run it with 25 Ω a side. The fault
       ``r2_cut`` (R2 cut to 4 strips a side, T 1.335 to 1.436 over the 77
       corners at 0715790) must fail ``spec:loop_gain`` in signoff's
       faults check, and on the extracted ``pfbamp`` it does (signoff's
       faults check at 1a2b9f5, with T from 1.305 to 1.409). On the extracted ``amp_pfb`` (``make
       extracted-core``) the bench moves all 20 gates of each side from
       the RC-extracted nets ``xcore_xp`` and ``xcore_xn``. Before issue
       18 ``r2_cut`` failed the schematic item.
   * - 3
     - The gate node sets GBW, and the offset area makes it worse.
     - The review reports about 10 mV·µm for σ(ΔVgs) from a mismatch run on
       SKY130, so the offset row needs tens of µm² of gate per pair device.
       With W = 250 µm, L = 0.15 µm and a 0.3 mA tail, its deck gave 4.0 GHz
       for the open core driven at its gates but 0.95 GHz in closed loop
       through R1 = 700 Ω. The DC-only chooser and the gm/(2π·C) hand check
       miss this by a factor of 3 to 5.
     - High
     - The chooser uses a two-node model. The gate node is R1 ∥ R2 with Cgs
       and the Miller Cgd, and the output node is RL ∥ (R1 + R2) with its
       capacitance. The capacitances come from ``make char``, and GBW is held
       at every corner. The same model is the hand check for GBW. Pair area,
       R1, R2 and tail current are sized together on the schematic at the
       slow and fast corners before the block is laid out.
     - Partly. ``tuspa design`` holds GBW at every row of ``core.csv`` with
       the two-node model (``src/design/two_node.rs``). The test
       ``gbw_against_ngspice`` in ``tests/design_ac.rs`` (run by
       ``cargo test``) compares one point with an ngspice AC run of the same
       ideal circuit, ``tests/cases/spice/two_node.sp``, and they agree to
       0.001 % against a 0.5 % tolerance. A second deck with 3 kΩ from each
       gate to ground (``gbw_against_ngspice_with_a_leaky_gate``) agrees as
       closely. The test ``gbw_without_miller_is_far_off`` shows that Cgd
       taken to ground moves GBW by 35 %, so the tolerance catches a Miller
       term of the wrong sense. ``benches/ac.sp`` measures the block, and
       the hand check ``tests/cases/spice/hand_pair_op.sp`` (run by
       ``make hand-checks``) puts the two-node model, with the pair's
       operating point and the strips' capacitance, 3.5 % above the bench's
       2.940 GHz at tt (3.9 % above 2.813 GHz after the resizing).
       ``doc/study-sky130.md`` sizes the pair's area, R1, R2 and the tail
       current together over the 77 corners of ``make corners`` and tables
       offset sigma and GBW against each. ``make char`` passes
       ``--gbw-margin 0.1`` to the chooser, so GBW is held 10 % above its
       row in the model, with R1 + Rs,max at the gate node too, which
       leaves the layout's wiring its share (change 21). The least GBW on
       the schematic is 2.241 GHz (fs with high passives, 1.62 V, 80 °C)
       at 0715790. Covered on the schematic of SKY130. After extraction
       the row is judged on ``pfbamp`` and misses at every CI corner, 1.50
       to 1.99 GHz (``signoff run signoff/pfbamp_sky130.toml -j 4`` at
       1a2b9f5), with the devices' own and junction capacitance left once
       the array's wiring was cut (``doc/block-sky130.md``, Extracted core
       and Results after extraction). It stands in ``signoff/pending``.
   * - 4
     - The fault ``pair_narrow`` narrowed one finger, which the offset rows
       cannot see.
     - With about 8 fingers per device, one finger 10 % narrow shifts the
       input offset by about 1 mV. A design with σ = 1.8 mV then reads
       1.0 + 5.4 = 6.4 mV, inside ±7.5 mV, and the fault is not caught. With
       39 fingers the shift is 0.13 mV.
     - High
     - The fault narrows every finger of one pair device by 10 % in the
       description, as the mission asks, so both views change. The offset
       then shifts by about 5 to 10 mV. The hand-calculated shift is
       recorded beside the fault, and the compiler must accept the patched
       description. ``pair_abba`` takes a width for each device from its
       fields ``w_a`` and ``w_b``.
     - On the schematic of SKY130. ``tests/faults/pair_narrow.patch`` sets
       ``w_b = 5.4`` in ``amp_pair``, so all 20 fingers of device B (gate
       XN) are 5.4 µm wide against 6.0 µm in the netlist and the layout.
       By hand the offset moves by (ΔW/W)/(gm/ID) = 0.1/(6.0 mS/313 µA) =
       5.22 mV times the factor 1.103 of the thesis, section 3.1.4,
       equation (3.67), so INN must sit 5.75 mV above INP. The offset bench
       reads −7.87 mV (``signoff sim signoff/pfbamp_sky130.toml offset
       --schematic --corner tt --samples 0`` on 021c610 with the patch).
       The two must agree within a factor of 1.6 and in sign, and their
       ratio is 1.37. Most of the difference is the model's narrow-width
       effect, which puts the VT of a 5.4 µm finger 1.05 mV above that of
       a 6.0 µm one. Over the 40 samples (``--samples 40 -j 2``) the mean
       is −8.34 mV and the sigma 1.43 mV, so mean − 3 sigma reads
       −12.62 mV and ``offset_3sigma`` fails, while ``offset_sigma``
       holds. The patched blocks pass signoff's drc and lvs, and
       ``make check-geometry KIT=sky130`` fails on the pair's gate area
       (6.0 against 5.4 µm² in each row). On the extracted ``pfbamp``
       signoff's faults check catches it on ``spec:offset_3sigma``: mean
       − 3 sigma reads −13.48 mV over the 40 samples
       (``signoff run signoff/pfbamp_sky130.toml -j 4`` at 1a2b9f5).
       The hand figure leaves out the narrow-width shift of VT; with it,
       −6.91 mV lies within 15 % of the bench's −7.87 mV.
   * - 5
     - The window for gm·RL is narrower than its spread over corners.
     - The 6 dB row needs T ≥ (1 + ρ(1 − 1/a))/(2 − 1/a), with a = gm·RL and
       ρ = RL/(RL + R1 + R2). With a = 2.9 and ρ = 0.23, T must lie in
       [0.695, 0.75], and a may move only 8 % over all corners and samples.
       The thesis's own core spans A_DC = 3.0 to 4.9 over its 45 corners
       (section 4.1.4.1, Table 4.6). The gm·R0 of a beta multiplier moves
       between 2(1 − 1/√K) and ln K with the inversion level. The worst
       corner for T need not be one of the three CI corners.
     - High
     - ``make char`` reports the spread of a over the 45-corner grid and 40
       samples against the window, on the schematic, before any layout of
       the block. The pair is a scaled replica of the bias device. If the
       spread is wider than the window, the design changes in this release
       (a replica-based gm·RL servo or an R2 trim). The grid's worst corners
       for T and for the gain join the CI corners in the project's own
       corner file.
     - Partly. ``tuspa design`` prints the spread of a over the rows of
       ``core.csv`` against the window that the 6 dB and 0.75 rows allow, and
       refuses to write a choice when a row fails. In
       ``tests/design_chooser.rs``: ``loop_gain_just_either_side_of_the_row``
       (T = 0.7501 fails, T = 0.7499 passes), ``worst_rows_in_both_orders`` (rows of unequal T, gain
       and GBW in both orders), and ``probe_case_fails_and_names_its_rows``
       (a hand-written case with the SKY130 probe's a, ±7.5 %, for which no
       choice holds), ``gain_just_either_side_of_the_row``,
       ``gbw_just_either_side_of_the_row`` and ``bounds_just_either_side``
       (each thesis bound). In ``tests/design_model.rs``:
       ``six_db_needs_the_planned_least_t`` (0.695 at a = 2.9, ρ = 0.23).
       ``make char KIT=sky130`` characterises ``amp_open`` at the 77
       corners and in the 40 samples into ``design/sky130/core.csv``, and
       ``tuspa design`` chooses R1 and R2 from it. At commit b39c3e7 a ran
       from 6.041 to 6.617, ±4.5 %, against a window of 5.906 to 6.861,
       ±7.5 %, so no trim is needed (``doc/study-sky130.md``). The grid's
       worst corners for T, gain enhancement, GBW and supply current are
       CI corners in ``signoff/corners_sky130_ci.toml``. Covered on the
       schematic of SKY130.
   * - 6
     - A bias that never starts passes the settling row.
     - The start-up branch is too weak at one corner, and the beta multiplier
       stays at zero current after PD falls. The tail current ends at
       leakage and is at 90 % of that value at once. The bench reads t90 near
       0 ns and the row passes. Every other bench solves an operating point
       that may land in the ON state without help.
     - High
     - The time t90 is measured against the ON value from an operating point
       solved in the ON state, on a bias node labelled in the top cell. A run
       that never reaches that value fails. A startup row ramps VDD in 10 ns
       and in 10 µs with PD low. The fault ``startup_removed`` must fail
       bias_settling.
     - On the schematic. ``benches/pd.sp`` times the current of a replica
       of one tail unit whose gates follow the labelled nets NBIAS and NCAS
       of ``pfbamp``, against its ON value from an operating point with PD
       low. A current still outside the band at the end of the 500 ns run
       gives t90 = 400 ns, the run's length after the PD edge, which
       fails the row on a figure (an error would not count as a catch in
       signoff's faults check).
       ``benches/startup.sp`` carries the project row ``startup``. The
       fault ``startup_removed`` must fail ``spec:bias_settling`` in
       signoff's faults check. The hand check
       ``tests/cases/spice/hand_bias.sp`` adds up the start-up phases as
       C·ΔV/I and gives 31.1 ns against the bench's 38.4 ns at tt. On the
       extracted ``pfbamp`` the fault holds the injector's gate on VSS
       (change 35), the bias's PG and NG are labelled in the top cell
       (change 34), and every CI corner reads 900 ns, the length of the
       1 µs run after the PD edge then, in signoff's faults check at
       1a2b9f5. The run is 500 ns long since (change 40).
   * - 7
     - DC current through R1 and R2 loads the supply row.
     - With the input common mode at the open core's best gain, the output
       common mode sits above it. A current of 2·(Vout,cm − Vcm)/(R1 + R2)
       then flows from VDD into the input sources. With a 0.6 mA tail,
       RL = 500 Ω and R1 + R2 = 1.5 kΩ, the block draws 1.35 mA before the
       bias, against the 1.2 mA row.
     - Medium
     - The input common mode equals the closed-loop output common mode at
       nominal supply (the thesis, section 4.1.4.2, equations (4.4) and
       (4.5)), which keeps this current near zero there. Its drift over the
       ±10 % supply range is carried in the budget.
     - On the schematic. ``benches/vcm.sp`` iterates the input level to the
       closed-loop output common mode at tt and 1.8 V and gives 1.3667 V,
       so the benches and the loop bench hold the inputs at 1.367 V.
       ``benches/power.sp`` prints ``idd_ma``,
       and the row supply_current holds at the slow and fast corners with
       the supply drift included (1.145 mA at fast). The hand check
       ``tests/cases/spice/hand_bias.sp`` adds up the branch currents to
       0.9446 mA against the bench's 0.9446 mA at tt. Not yet after
       extraction (issues 17 and 18).
   * - 8
     - Requirements of the mission are missing from the plan.
     - The first plan had CI within 120 minutes and named a review file other
       than ``doc/design_review.rst``. It tied resistor corners to MOS
       corners with no crossing runs, had no script of its own for the IHP
       rules LU.b and wide-line spacing, and said nothing about ``m=`` on
       the project's own subcircuits.
     - Medium
     - CI ends within 60 minutes. The review table is kept in
       ``doc/design_review.rst``. Crossing runs (slow and cold, fast and hot
       at low supply, passives against transistors) are made outside CI
       before the corners count as closed. ``checks/ihp_rules.py`` measures
       LU.b and the wide-line spacing rules with tests just past each limit.
       No subcircuit of the project's own gets ``m=``.
     - Partly. ``.ci/run`` bounds ``make test`` with a 55-minute
       time-out. The test ``pair_netlist`` in ``tests/views.rs`` (run by
       ``cargo test``) fails on any ``m=`` in the SPICE of a two-row pair,
       which has one instance per finger. ``make corners KIT=sky130`` runs
       every bench but the Monte Carlo at the 32 crossings beside the
       grid (finding 11). ``checks/ihp_rules.py`` is not written yet and
       stands in ``signoff/pending`` as ``tuspa:check:ihp_rules``.

Every part named above is on SKY130. No issue is filed yet for SG13G2, so the
same findings on that kit have no part that will cover them.

Cases from the second review
============================

Issue 9 lists five cases from a second review of the plan, found by reading
the plan and the specification without simulation. The arithmetic of each case
was redone and holds (for example T = 6 · 500/4286 = 0.70, and T = 1 at
Rs = 257 Ω in case 9). The rows carry the numbers 9 to 13 of the design
review of the plan, which are the issue's cases 1 to 5 in that order, and the
review gives no severity. Cases 10 and 13 are built into the benches of the
schematic. The others stand in ``signoff/pending`` under the key given in
their rows.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 24 24

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix suggested in the issue
     - Covered by
   * - 9
     - A real driver's output resistance pushes the loop gain past 1 and the
       amplifier latches.
     - With gm·RL = 6, RL = 1 kΩ, R1 = 500 Ω and R2 = 2786 Ω, T = 0.70. A
       driver resistance Rs adds to R1, and T reaches 1 at Rs = 257 Ω. A
       previous stage like this one has about 1 kΩ at its output, which
       gives T of about 1.7. The benches drive the pins from ideal sources,
       and no row tests a driver resistance.
     - Not given
     - State a maximum driver resistance in the datasheet. Add own rows for
       loop gain (at most 0.75) and hysteresis with that resistance in series
       with each input, and choose R1 and R2 to meet them.
     - ``signoff/pfbamp_sky130.toml`` holds the project rows loop_gain_rs,
       hysteresis_rs and hysteresis_slope_rs with Rs,max = 25 Ω in series
       with each input, at every corner and in each of 40 samples. The
       chooser places T at tt for that Rs,max (``tuspa design --rs-max 25``,
       ``doc/design-method.md``), and ``doc/block-sky130.md`` (Driving the
       block) states Rs,max, the input resistance of −342 Ω a side and the
       output resistance of 2.61 kΩ at tt. Met on the schematic at the 77
       corners and 40 samples (``make corners KIT=sky130``,
       ``doc/corners-sky130.md``). The rows stay open in ``signoff/pending``
       until the layout exists (issues 17 and 18).
   * - 10
     - The row bias_settling times a gate voltage and passes with the bias
       current under half its ON value.
     - A mirror gate that settles at 0.70 V is at 90 % at 0.63 V, which is
       70 mV low. At gm/ID = 12 /V the tail current is then about
       exp(−0.84) = 43 % of its ON value. The row can print 80 ns while the
       current needs several hundred. A start-up kick that overshoots also
       passes at its first crossing.
     - Not given
     - Time the tail current instead of the gate voltage. Take t90 as the
       last time it enters the band from 90 % to 110 % of its ON value.
     - ``benches/pd.sp`` times the current of a replica of one tail unit,
       driven from the labelled nets NBIAS and NCAS, and takes t90 at its
       last entry into the band from 90 % to 110 % of its ON value. At tt
       the tail itself gives 711.4 µA and the replica 71.17 µA, a tenth to
       0.04 % (``tests/cases/spice/hand_bias.sp``).
   * - 11
     - The process and resistor crossings are run only with the shortest
       bench, which cannot see the loop gain.
     - At ff with high resistors (mobility +10 %, R +20 %) the bias current
       density, which goes as 1/(µR)², falls to 0.57 of nominal. In the
       grid's ff corner (R −20 %) it rises to 1.29. The lower density moves
       gm·R0 by roughly 3 % for K = 4 in moderate inversion, and a T of 0.74
       in the grid becomes about 0.76. The power bench passes, and the
       corners count as closed with loop_gain missed.
     - Not given
     - Run every specification row, at least dc, loop, ac, power and pd, at
       the crossings before the corners count as closed. The review's fix
       runs every bench except the Monte Carlo at the crossings.
     - ``tuspa grid --kit sky130`` writes the 32 crossings into
       ``signoff/corners_sky130_full.toml`` (less those that are CI
       corners), and ``make corners KIT=sky130`` runs every bench except
       the Monte Carlo at each. At commit 00f33fa every row held at all 77
       corners (``doc/corners-sky130.md``). ff with high passives,
       1.98 V and 80 °C is the highest T, 0.718, and a CI corner.
   * - 12
     - The input common mode is set at nominal supply, but the previous
       stage's level moves with VDD.
     - On SG13G2 a 0.35 V drop across RL puts the input common mode at
       0.85 V at 1.2 V. At VDD = 1.08 V the previous stage delivers about
       0.73 V. With a pair Vgs of 0.5 V the cascoded tail has 0.35 V in the
       bench but 0.23 V in use. A cascode that needs 0.25 V passes every row
       and then loses current in the chain.
     - Not given
     - State the input common-mode range at each supply, covering both the
       fixed level and the previous stage's level. Run dc, loop and ac at
       both ends, as the project row input_cm.
     - The project rows input_cm_gain, input_cm_loop, input_cm_gbw and
       input_cm_supply run the dc, loop, ac and power benches with the
       inputs at 1.377 V and at 1.377 V scaled by VDD/1.8, at the CI corners
       in CI and at all 77 corners in ``make corners KIT=sky130``. Met on
       the schematic (``doc/corners-sky130.md``). ``tests/test_benches.py``
       checks the scaled level on a stand-in at 1.98 V and that the four
       benches place their inputs by the same lines, and ``tests/test_loop.py``
       checks the loop bench's ``--cm-scale``. ``char/headroom.sp`` reads VDS
       against VDSAT at both levels (``doc/study-sky130.md``, Headroom).
   * - 13
     - The start-up rows pass a start-up that works only on fast edges.
     - A capacitor-coupled start-up of 100 fF at 1.8 V injects 18 nA on a
       10 µs ramp, and 18 pA on a 10 ms regulator ramp, which leakage can
       absorb at 80 °C. With PD low throughout there is no PD edge to help,
       and the beta multiplier stays at zero current. A supply dip with a
       slow recovery does the same.
     - Not given
     - Add a startup case with VDD steady, PD low and the bias nodes
       initialised to the zero-current state. The bias must reach its ON
       current at every corner.
     - The project row ``startup`` (``benches/startup.sp``) runs three
       copies of ``pfbamp`` with PD low: VDD ramps of 10 ns and 10 µs, and
       VDD steady with NG, NBIAS, NCAS and SU at 0 V and PG at VDD by
       ``.ic``. Each copy's tail current must lie within 90 % to 110 % of
       its ON value 2 µs after the ramp, at every CI corner and on the
       schematic only. The start-up is a pull-up of 0.42/8 µm and an
       injector, with no capacitor, so it works without a supply edge.

Cases from the review of the plan's changes
===========================================

A third reading covered the changes that brought in the second review's cases
and the measured risks. Its four cases were found with a few short ngspice
runs of kit devices, which the review reports and this project did not repeat.
Each case names the part that must carry its fix, and none of those parts is
built yet.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 24 24

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - An R2 trim puts MOS switches into the R1 and R2 network.
     - On SG13G2 an NMOS switch is off at 0.73 to 0.97 V, and a 10 µm PMOS
       drifts from 304 to 603 Ω over supply and temperature after the trim
       is set. Holding the drift to 2 % of the window needs about 60 µm of
       switch (40 µm on SKY130), which adds 113 fF (78 fF) per side, as much
       as the pair's gate. A trim of ±15 % on R2 moves T by about 8 %, so a
       sample at 0.85 stays at 0.78.
     - High
     - Trim the tail current (mirror legs or R0), with no switch in the
       signal path. Size the range from the sigma of T that is left once the
       bias is improved.
     - No trim is built, so no switch sits in the R1 and R2 network. Over
       the 77 corners and the 40 samples a spread of ±4.5 % against a
       window of ±7.5 % (finding 5), and over 1000 samples at tt the
       greatest T was 0.729, 4.4 sigma under the row
       (``doc/study-sky130.md``). Should a later change need a trim, it
       acts on the tail current.
   * - 15
     - The tail of SG13G2 runs out of headroom at the slow corner.
     - At ss, 1.08 V and 80 °C the pair's VGS is 0.46 V, so the tail has
       0.27 V at the low common mode. A simple tail mirrored from a diode
       gives 0.705 mA against 0.754 mA, and T falls about 4.5 %. A common
       mode 0.1 V lower costs 21 % of the tail current.
     - High
     - Hold the tail's reference device at the tail's own drain voltage
       (replica or amplifier), lower the pair VGS, and drop the option of a
       lower common mode.
     - Not yet: ``tuspa:case:sg13g2_tail_headroom``. Nothing is built on
       SG13G2.
   * - 16
     - The row loop_gain_rs runs at the corners only.
     - A design whose worst sample has T = 0.74 passes loop_gain_mc but
       reads 0.773 with a 25 Ω source.
     - Medium
     - loop_gain_rs and hysteresis with Rs,max also run on the 40 samples.
     - loop_gain_rs_mc, hysteresis_rs_mc and hysteresis_slope_rs_mc run the
       loop and hysteresis benches with 25 Ω a side in each of the 40
       samples, and the step rows do so too. On the schematic the 40
       samples read T at most 0.713 with 25 Ω, and a draw of 1000 samples
       at most 0.740 (mean 0.697, σ 0.0126), 4.3 σ under the limit
       (``doc/study-sky130.md``, Driver resistance).
   * - 17
     - The low end of the input common-mode range came from a like stage.
     - A like stage has an output resistance of
       1/(1/RL + (1 − gm·R1)/(R1 + R2)), about 2.56 kΩ in the example, which
       gives T = 2.68.
     - Medium
     - The range spans the fixed level and the level scaled by VDD/VDDnom
       (a VDD-referenced termination). The datasheet states that a like
       stage cannot drive the block directly.
     - The range spans the fixed 1.377 V and 1.377 V scaled by VDD/1.8
       (finding 12). ``doc/block-sky130.md`` (Driving the block) tables the
       range at each supply and states that a like stage cannot drive the
       block: its 2.61 kΩ of output resistance as Rs gave T = 2.484 on the
       loop bench at tt, against 2.48 from the model. ``char/drive.sp``
       (``make drive KIT=sky130``) measures the output resistance within
       2 % of the model at the seven CI corners.

Cases from the review of the measured schematic
===============================================

A fourth reading covered the section "Measured on the SKY130 schematic" of
the plan and the changes beside it, and redid its figures by hand. The
reviewer also ran one operating point with the inputs at the block's own
output common mode, which drew 1.258 mA at ff, 1.98 V and 80 °C and
1.268 mA at ss with low passives, 1.98 V and 80 °C. This project did not
repeat that run, and its CI corners do not include those two.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 24 24

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The ways listed to meet the supply row were not sized.
     - At the worst corner the block itself draws 1.27 mA, so removing the
       input current alone leaves it about 6 % over the row. Halving MN1 and
       MN2 saves about 94 µA, but the bias's mismatch sets most of σ(T), so
       σ(T) rises toward 0.020 and about two draws of 40 in three fail
       loop_gain_mc. A pair wide enough to save 50 µA costs about 10 % of
       GBW.
     - High
     - The plan tables each change with the current it saves and what it
       costs, and the options are sized together. σ(T) is measured again
       after any change to the bias, and bias devices shrink only with their
       gate area kept.
     - ``doc/study-sky130.md`` tables 14 attempts over the 77 corners,
       each with what it changed and the worst figure of every row, and the
       VDD current split into tail, bias branches and input current
       (``char/split.sp``). The chosen point raises RL and R0 by half a
       strip alike and halves the beta multiplier's loop current, with MN1
       and MN2 lengthened to 0.7 µm to keep their gate area. The supply
       row then holds at every corner at both ends of the input common
       mode, 1.075 mA at its worst (fs with low passives, 1.98 V, 80 °C),
       and 1.069 mA (ss with low passives, 1.98 V, 80 °C) with R1 and R2
       of 0715790. σ(T) was measured after each change to the bias, 0.0146
       over the 40 samples and 0.0125 over 1000 at the chosen point. The PMOS
       mirror was halved without keeping its area, because keeping it
       raised t90 to 86.8 ns; the probe of the study puts its cost at
       1.80 % against 1.92 % of gm's sigma (change 15 below).
   * - 19
     - The 25 Ω goal for the driver resistance cannot be met by a larger R1.
     - A larger R1 would need 1.26 kΩ and cut the GBW to about 1.2 to
       1.7 GHz. The real limit is where T sits at tt, a band of about 0.675
       to 0.694, while one R2 strip moves T by 5.3 %. Over 1000 samples 29
       lie above 0.7375, which 10 Ω lifts past 0.75, so even 10 Ω has no
       margin once the samples count.
     - High
     - R1 and R2 get steps finer than 1 % of T (fractions of a unit from
       unit strips in parallel). The chooser places T from a written budget
       of corner spread, samples, Rs,max, rounding step and extraction
       shift, and Rs,max holds over the samples too.
     - R1 and R2 take steps of an eighth of a strip (change 16), one R2 step
       moving T by about 0.004 at tt. ``tuspa design`` places T at tt
       inside a written budget of corner spread, 3.5 σ of the samples,
       Rs,max, half a rounding step and 0.005 for extraction, and writes it
       to ``design/sky130/feedback.toml`` (``[budget]``, tests in
       ``tests/design_chooser.rs``). With a GBW allowance of 10 % it chose
       R1 = 2.25 and R2 = 15 strips, T at tt 0.6714 in a band of 0.6658 to
       0.6731 for Rs,max = 25 Ω. At 30 Ω the band holds no step. The
       attempts are in ``doc/study-sky130.md`` (Driver resistance).
   * - 20
     - A score row from a 1000-sample draw would block a release for a run
       that is never a gate.
     - A ``tuspa:score:`` row from a 1000-sample draw fails nothing in CI,
       so it would block a release for a run that never gates, and the
       sensor's row blocks this release for work of the next release.
     - Medium
     - Taken in part. A failing sample of a larger draw is a known miss, so
       its row stays and says that it gates no CI. A release needs it gone
       or shown out of reach, and the design aims for about 3.5 sigma. The
       sensor's row stays too, because the pending list holds every cell of
       the requirements not yet built, and its reason says next release.
     - The loop and offset benches ran over 1000 samples at tt
       (``signoff sim signoff/pfbamp_sky130.toml loop offset --schematic
       --samples 1000 --corner tt`` at 3452da1, tabled in
       ``doc/study-sky130.md``). The row
       ``tuspa:score:pfbamp_sky130/loop_gain_1000`` for the sample of
       2c669a4 at T = 0.752 entered ``signoff/pending`` in c8b9f96 and
       left it in 00f33fa, because the resized block's draw holds no
       sample above 0.75 (greatest 0.729, the limit 4.4 sigma above the
       mean). The sensor's row is there as ``tuspa:cell:gmr_sensor``,
       whose reason says that it is the next release's sensor.
   * - 21
     - The worst corners came from corner files outside the project.
     - The worst corners were all crossings, found with corner files outside
       the project, so nobody could pick the CI corners again after a
       change. The section also counted 80 corners where 45 and 32 make 77.
     - Medium
     - ``tuspa grid`` writes the crossings into the full corner file,
       ``make corners`` runs them, and the CI corner file is chosen again
       after each change to the bias or the pair. The count is 77.
     - ``tuspa grid --kit sky130`` writes the 42 other grid corners and
       the 32 crossings, less the CI corners, into
       ``signoff/corners_sky130_full.toml``, with its tests in
       ``tests/corners.rs`` (the count, every name once, ``nokit``
       refused). ``make corners KIT=sky130`` runs ``signoff run
       signoff/pfbamp_sky130.toml -D grid=full`` over 77 corners. The four
       worst corners of that run are CI corners in
       ``signoff/corners_sky130_ci.toml``, and ``doc/corners-sky130.md``
       says to choose them again after each change to the bias or the
       pair.
   * - 22
     - The plan said tap, contacts and metal merge into one ring polygon.
     - A check on such a merged polygon would pass a tap cut under an intact
       strap.
     - Medium
     - Not a fault of the built check, which already proves the tap layer by
       itself. The plan's wording now says so, and a planted case with the
       tap cut under an intact strap comes with the block-level check.
     - The built check proves the tap alone:
       ``make check-geometry KIT=sky130`` reads "tap is one polygon with 1
       hole" on every built cell, and the fault ``ring_gap`` must make it
       read "tap is one polygon with 0 holes". The block-level check
       (``checks/geometry.py --kind block``) has the planted case
       ``tap_cut_under_strap`` in ``tests/test_geometry.py``. It removes a
       0.2 µm slice of the tap of a pair's ring, placed in a sketched
       block, under intact li and metal 1, and the check must fail reading
       "tap is one polygon with 0 holes". The same cut in the pair of the
       built ``amp_core`` (case "built amp_core with the pair's tap cut
       under its straps") must fail the same way. ``make check-geometry`` runs the
       block-level check on every block with a layout: ``amp_core``,
       ``amp_pfb`` and ``amp_open``, each with its pair, array and tail
       mirror, all passing.

Cases from the review of the SG13G2 probe
=========================================

A fifth reading covered the results of the second SG13G2 probe and the row
that the plan first added for them (ac_peaking, at most 1 dB above H_DC).
The reviewer checked them against a two-node model fitted to the probe's GBW
at four capacitor values. This repository holds none of the probe's decks,
and nothing is built on SG13G2 (``tuspa:kit:sg13g2`` in ``signoff/pending``),
so every case stays open until the SG13G2 block exists.

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 24 24

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The chooser's two-node model puts Cgd on the gate node by its DC
       Miller factor.
     - Without the neutralising capacitor Cn the model predicts about
       3.1 GHz for a point that measures 5.31 GHz with Cn. With Cn in the
       same form it predicts a right-half-plane pole at 97 fF, where the
       probe measured a stable response. ``feedback.toml`` and the build
       carry no capacitor.
     - High
     - On SG13G2 the model solves the two nodes as a full 2 × 2 admittance
       with Cgd and Cn as coupling elements, ``make char`` reports Cgs, Cgd
       and Cdb apart, and the chooser chooses Cn with R1 and R2 and writes
       it for the build. The GBW hand check covers a point with Cn and one
       without.
     - Open until the SG13G2 block. Today the two-node model in
       ``src/design/two_node.rs`` solves the gate and output nodes as one
       2 × 2 admittance with Cgd from the gate to the opposite output, and
       ``gbw_against_ngspice`` in ``tests/design_ac.rs`` compares it with
       ngspice on an ideal circuit. It has no Cn, and ``feedback.toml``
       writes no capacitor. ``make char`` on SG13G2 stands in
       ``signoff/pending`` as ``tuspa:design:char_sg13g2``.
   * - 24
     - An AC sweep cannot show an unstable loop.
     - A pole pair at +σ ± jω0 has the same magnitude response as the pair at
       −σ ± jω0, and ngspice linearises about the balanced point either way.
       In the fitted model a Cn of 350 fF oscillates while \|H\| peaks by
       under 0.1 dB and the −3 dB GBW reads 5.0 to 5.7 GHz, and no DC bench
       sees it.
     - High
     - The row ac_peaking is replaced by a step row. A 2 mV differential
       step, from an ideal source and through Rs,max, at every corner and in
       the 40 samples, overshoots by at most 5 % and settles within 1 % by
       the end of a 20 ns window. The planted fault neutralisation_large (Cn
       five times its value) must fail it, and the worst overshoot corner
       joins the CI corners.
     - On SKY130 the step rows step_overshoot and step_settling, and
       step_overshoot_mc and step_settling_mc, run ``benches/step.sp`` from
       an ideal source and through 25 Ω at every corner and in the 40
       samples. The final value comes
       from an operating point, not from the transient.
       ``tests/test_benches.py`` makes the bench fail an unsettled one-pole
       stand-in (τ = 10 ns), a ringing pair (ζ = 0.5, 16.3 %) and a pair in
       the right half-plane, with cases just either side of 5 % and 20 ns.
       The block itself is a single pole, with no overshoot at any corner
       (``doc/corners-sky130.md``). Open: the fault neutralisation_large
       and the SG13G2 rows, until the SG13G2 block.
   * - 25
     - The supply row on SG13G2 leaves too little GBW after extraction.
     - The supply row at ff, 80 °C and 1.32 V (1.46 mA) needs the tail at tt
       about 18 % lower, which takes the slow GBW to about 4.65 GHz before
       extraction. Gate-to-drain coupling that Cn does not cancel costs about
       0.15 GHz per fF, so 5 fF of it and ordinary wiring bring the slow GBW
       to about 3.7 to 3.95 GHz after extraction.
     - High
     - The SG13G2 point is sized for the full grid and the crossings at
       once, the chooser holds GBW after a written allowance for extraction
       coupling and wiring, and Cn is chosen again from the extracted Cgd,
       between the GBW edge and the overshoot edge at every corner.
     - Open until the SG13G2 block. The rows stand in ``signoff/pending`` as
       ``pfbamp_sg13g2:spec:supply_current`` and
       ``pfbamp_sg13g2:spec:gbw``, and the grid as
       ``tuspa:corners:grid_sg13g2``.
   * - 26
     - The probe's T leaves no room for the crossings.
     - The probe's T reaches 0.741 at fast before any crossing, while on
       SKY130 the crossings raised the worst T by 0.013, which would give
       about 0.754 here. At the low end T = 0.656 leaves about 0.4 dB of gain
       enhancement. The probe's Rs,max is about 5 Ω.
     - High
     - The SG13G2 crossings run on the schematic before R1 and R2 are
       chosen, and their spread enters the chooser's T budget. If it does not
       fit the window, the tail trim or a replica gm·RL servo comes in this
       release.
     - Open until the SG13G2 block. The rows stand in ``signoff/pending`` as
       ``pfbamp_sg13g2:spec:loop_gain``, ``pfbamp_sg13g2:spec:loop_gain_mc``,
       ``pfbamp_sg13g2:spec:gain_enhancement`` and
       ``tuspa:spec:pfbamp_sg13g2/loop_gain_rs``, and the grid as
       ``tuspa:corners:grid_sg13g2``.

Changes made while building
===========================

.. list-table::
   :header-rows: 1
   :widths: 3 14 28 7 24 24

   * - No.
     - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lvs item of ``guard_ring`` stays open, and an own check stands in.
     - signoff's lvs fails every analog cell whose schematic holds no
       device, and a ring around an empty core has none. Its lvs item
       cannot pass, whatever the ring.
     - Medium
     - The item stays open in ``signoff/pending`` with a reason that starts
       with "tool:". ``make check-empty-cells KIT=sky130`` compares Magic's
       extraction (``signoff extract``) with the schematic. Both must have
       the same ports in order and no device.
     - ``tests/test_empty_cell.py`` (a device on either side, a missing or
       extra port, another cell, a cut-off or missing netlist all fail),
       run by ``make test``.
   * - 2
     - Matching structure is proven on the GDS by the project's own
       geometric check.
     - Extraction is R and C only. With the patches of the faults
       ``dummy_removed`` and ``aabb_tiling`` applied, signoff's drc and lvs
       passed, and with ``ring_gap`` its lvs passed. drc reports that 0.1 µm
       gap as spacing errors, but a gap wide enough for the spacing rules
       would pass it.
     - High
     - ``checks/geometry.py`` reads the layer numbers from the kit's
       KLayout layer file and proves, per row, the A and B centroids within
       5 nm, equal gate counts and area, tied end dummies of the same L and
       pitch, and per cell a tap ring of one polygon with one hole around
       every device, tied to its supply label. For resistor arrays it proves
       the dummy end strips, one strip size and one centroid.
     - ``tests/test_geometry.py`` (97 planted cases, run by ``make unit``),
       ``make check-geometry KIT=sky130`` on every built cell, and the
       faults ``dummy_removed``, ``ring_gap`` and ``aabb_tiling`` in
       ``signoff run signoff/pfbamp_sky130.toml``.
   * - 3
     - The first ring proof covered the tap only.
     - A ring whose tap is closed but whose li or metal 1 is cut passed the
       geometric check. The tap still ties the body all round, but the
       supply then reaches part of it through the tap's resistance alone.
     - Low
     - The check also proves that li and metal 1, taken over the ring's
       tap, each form one polygon with one hole.
     - Cases "guard ring with li cut", "guard ring with metal 1 cut" and
       "pair ring with metal 1 cut" in ``tests/test_geometry.py``.
   * - 4
     - The resistor strips are limited to the five widths that Magic
       extracts as kit devices, and to 0.51 µm of length.
     - Magic's tech file extracts ``sky130_fd_pr__res_high_po`` at 0.35,
       0.69, 1.41, 2.85 and 5.73 µm only. It reads the body 0.16 µm shorter
       than the 66/13 marker, so a 0.50 µm body fails its DRC as an
       xhrpoly narrower than 0.35 µm.
     - Low
     - ``tuspa build`` refuses other widths and lengths under 0.51 µm.
     - Cases ``res_*`` in ``tests/cases/`` (just past and just inside each
       limit), run by ``tests/res_array.rs``.
   * - 5
     - ``mirror_cascode`` is a wide-swing mirror with VC as a port.
     - The bottom gates are tied to IN inside the cell, and the cascode gate
       VC must be biased from outside, about one VGS plus one saturation
       voltage above the rail. A VC that is too low puts the bottom devices
       into triode. At tt with 50 µA into IN and OUT at 0.6 V, the 1:2 cell
       gives a ratio of 1.9975 at VC = 1.05 V (``make hand-checks`` at commit
       6674481, deck ``tests/cases/spice/mirror_ratio.sp``) and 1.982 when
       that deck's VC source is set to 0.9 V.
     - Medium
     - ``bias_cgm`` must supply VC at every corner (issue 5).
     - ``bias_cgm`` drives NCAS from two fingers of its PMOS mirror (MP3,
       a quarter of the reference current) into a diode of 1/2 µm.
       At tt the tail carries 711.4 µA against ten times the reference's
       71.28 µA, 0.2 % low (``tests/cases/spice/hand_bias.sp``, run by
       ``make hand-checks``). The rows of gain and loop gain hold at the
       slow and fast corners on the schematic, but the tail ratio is not
       printed there.
   * - 6
     - The thesis's search is a bound for the chooser, not its choice.
     - The search of the thesis, section 3.2.1, maximises H_DC/A_DC over the
       sum of the log sensitivities, so its pick lies on the R2min/(1 − s)
       edge. On the rows of ``tests/cases/design/core_tight.csv`` it picks
       R2 with T from 0.860 to 0.863, against the 0.75 row. A chooser that
       took the search's R2 would fail ``loop_gain`` at every corner.
     - High
     - ``tuspa design`` uses (3.39) and (3.40) with 20 % spread, (3.41),
       (3.42), (3.57) and (3.58) as bounds at every row, and chooses R1 and R2
       by the specification's rows on the two-node model. It writes the
       search's pick beside the choice in ``feedback.toml``.
     - ``tight_case_is_chosen_and_written`` and
       ``chooser_prefers_the_centred_choice`` in ``tests/design_chooser.rs``.
   * - 7
     - ``core.csv`` carries one strip's resistance per row and splits the
       gate capacitance into Cgs and Cgd.
     - The plan lists A_DC, R_in, R_out, gm, RL, the gate capacitance and the
       output capacitance. Without a strip's resistance at each row, R1 and
       R2 stay at their nominal ohms while RL moves with the resistor corner.
       On the slow row of ``core_tight.csv``, with R1 = 7 and R2 = 23 strips,
       that gives T = 0.6739 against 0.6854, 1.7 % low, which is about a
       seventh of the window's width. A single gate capacitance cannot tell
       Cgs from the Miller-multiplied Cgd.
     - Medium
     - The columns ``r_unit_ohm``, ``cgs_ff`` and ``cgd_ff`` are added, and
       R1 and R2 are their strip counts times the row's ``r_unit_ohm``.
       ``make char`` writes them (``char/core.sp``).
     - ``tests/design_chooser.rs`` (``missing_column_is_refused`` and the
       other refusals) and ``doc/design-method.md``.
   * - 8
     - RL has 4 strips a side, where 3 were wanted.
     - ``res_array`` needs the centroid of every resistor at the middle of
       the array. With the strips of each resistor mirrored about that
       middle, a resistor of an odd count would need a strip there, which
       the even-length pattern has not got, so ``tuspa build`` refuses it.
     - Low
     - RL, R1 and R2 took even counts (4, 2 and 12 strips of 261.7 Ω at
       tt). Since change 16 a resistor may also take groups of strips in
       parallel after its even series part, so RL is 4.5 strips and R2
       12.25, each part mirrored about the middle.
     - The ``res_*`` centroid cases in ``tests/cases/`` and the sizes in
       ``block/sky130/amp_core.toml``.
   * - 9
     - The gm device of the bias and the pair share W/L and current per
       finger, but not L.
     - MN1 has fingers of 12/0.5 µm and the pair fingers of 6/0.25 µm, both
       at about 17.8 µA. The longer bias device keeps the bias current's
       mismatch down, but short-channel effects differ between the two
       lengths, so gm·RL follows 1/R0 less exactly over process and
       temperature.
     - Medium
     - The spread of T over corners is measured, not assumed. On the
       schematic it runs from 0.707 to 0.712 at the CI corners and from
       0.680 to 0.732 over 40 samples at tt.
     - ``make corners KIT=sky130`` (rows loop_gain and loop_gain_mc on
       the schematic). After the resizing MN1 is 16.8/0.7 µm, and T runs
       from 0.668 to 0.718 over the 77 corners of the grid and its
       crossings (``doc/corners-sky130.md``).
   * - 10
     - The first hysteresis bench, a .dc sweep, missed a latch.
     - With R2 cut to 4 strips (T = 1.29 at tt on the first sizing) Newton's method, started
       from the point before, landed on the unstable middle branch of the
       latch and followed it in both sweeps, so the sweeps agreed to
       0.3 µV and ``hyst_mv`` passed. Only the slope told, for OUTP − OUTN
       fell by 17.5 V/V as the input rose. Under signoff the same sweep
       also fell back to source stepping at every point, which made each
       run take about 70 s.
     - High
     - ``benches/hysteresis.sp`` ramps the input up and down in 10 µs each,
       so the circuit follows a stable branch as a real one would, and
       prints ``least_gain``, the least slope of OUTP − OUTN over the input,
       beside ``hyst_mv``. The project rows ``hysteresis_slope`` and
       ``hysteresis_slope_mc`` need it above 0. With R2 cut (T = 1.30 at tt
       on the final sizing) the ramp reads 735 mV of hysteresis and a least
       slope of −7.8 at tt. Without the
       cut the output's lag on the ramp puts a floor of about 0.5 mV under
       ``hyst_mv``.
     - The fault ``r2_cut_slope`` (the patch of ``r2_cut``) fails
       ``spec:hysteresis_slope`` on the extracted ``pfbamp`` in signoff's
       faults check at 1a2b9f5, with least slopes down to −18.7
       (``spec:hysteresis_slope/schematic`` before
       issue 18).
   * - 11
     - The settling time is read on a replica of one tail unit.
     - The tail's own fingers sit inside ``amp_core``, and their names
       differ between the schematic and an extracted netlist. A bench that
       read them would need one form for each.
     - Low
     - ``benches/pd.sp`` and ``benches/startup.sp`` place 2 bottom and 2
       cascode fingers of the tail's size, whose gates follow NBIAS and
       NCAS of ``pfbamp`` through ideal buffers and whose drain sits at
       0.576 V, near the tail's own drain. The buffers are in the bench,
       not in the block.
     - ``tests/cases/spice/hand_bias.sp``: a tenth of the tail, 71.14 µA,
       against the replica's 71.17 µA at tt (within 2 %).
   * - 12
     - The block's faults are judged on the schematic.
     - The plan names ``spec:loop_gain`` and ``spec:bias_settling``, which
       are judged after extraction. ``pfbamp`` has no layout yet, so only
       the schematic items can pass on a clean copy.
     - Low
     - ``r2_cut`` failed ``spec:loop_gain/schematic`` and
       ``startup_removed`` failed ``spec:bias_settling/schematic`` until
       issue 18. Since ``pfbamp`` has a layout, both fail the rows on the
       extracted block, with ``make pex`` as their build, and so do
       ``pair_narrow`` (``spec:offset_3sigma``) and ``output_short``
       (``lvs:pfbamp``).
     - signoff's faults check in ``signoff run
       signoff/pfbamp_sky130.toml``.
   * - 13
     - The cascodes of the tail and of the bias sat in triode.
     - In the first sizing MCAS was 1/4 µm and the PMOS mirror had 4 fingers
       of 8/2 µm a device. NCAS sat at 1.40 V, so at tt the tail's cascode
       fingers had 0.10 V across them against a saturation voltage of
       0.20 V, and MC2 had 20 mV (15 mV at slow). The tail then acted as a
       plain mirror, and its current fell 1.2 % as the input common mode
       moved from 1.376 V to 1.238 V (1.8 V scaled to 1.62 V). The PMOS
       diode took 1.38 V at tt, which left MN2 0.17 V at slow. Every row
       still held. These figures come from a probe deck of the cascodes'
       VDS and VDSAT at the three CI corners, run outside the project on
       the views of commit e031796 and not committed.
     - Medium
     - MCAS is 1/2 µm (NCAS 1.15 V at tt), and MP1, MP2 and MP4 have 8
       fingers of 8/2 µm each (MP3 2), which lifts PG from 0.42 V to
       0.52 V at tt. The same probe deck, on the views of commit 24fda39,
       gave the tail's cascode 0.28 V against 0.17 V at tt, saturated at
       the three CI corners, and a current that moves 0.3 % over the same
       common-mode step. The spread of T over the CI
       corners narrowed from 0.689–0.709 to 0.707–0.712, and its sigma
       over 40 samples from 0.0133 to 0.0124 (both at the input common
       mode of each sizing, 1.376 V and 1.367 V). MC2 is still
       below its saturation voltage at slow (66 mV against 124 mV),
       because the PMOS diode takes 1.22 V of the 1.62 V supply.
     - ``tests/cases/spice/hand_bias.sp`` fails when a tail finger's VDS is
       under its VDSAT at tt. Run on a copy of the views with MCAS set back
       to 1/4 µm, it failed with the cascode at 0.095 V against 0.207 V.
       The other corners are read by no test. The
       figures come from ``signoff run signoff/pfbamp_sky130.toml`` on both
       sizings (see ``doc/block-sky130.md``).
   * - 14
     - Four benches could pass a row on a run that did not measure.
     - Tests of the benches on stand-ins of ideal parts found that a pd or
       startup transient that stopped early was read as if it had ended
       (t90 = 50 ns for a bias that never settled), that a hysteresis run
       with no solution printed ``hyst_mv = 0`` and ``least_gain = 1e9``,
       and that power, offset, dc, ac, pd and startup printed empty figures
       with exit 0 when the operating point failed. Under trapezoidal
       integration the replica's drain current rang by about 10 % of its
       ON value for some 90 ns after a fast bias edge, so a bias that
       stepped on at 20 ns read 110 ns.
     - High
     - Every bench refuses a run without a solution, pd and startup refuse
       a transient that ends before its stop time, hysteresis refuses a
       ramp with other than 2001 points, ac refuses a response without a
       −3 dB point, and pd and startup integrate with Gear's method. On the
       block at tt Gear's method moved t90 by about 0.2 ns.
     - ``tests/test_benches.py`` (77 cases, run by ``make unit``), in which
       the four cases that found the faults now pass.
   * - 15
     - The SKY130 block was resized for the supply row, and the PMOS mirror
       shrank without its gate area.
     - At 2c669a4 the supply row missed at six of the 77 corners, worst
       1.309 mA. The bias's branches carried a third of the tail.
     - High
     - RL and R0 rise by half a strip alike (RL 4.5 strips, R0 11 strips
       at half the loop current), the beta multiplier's loop current is
       halved with MN1 and MN2 at 0.7 µm so that their gate area is kept,
       MP4 carries twice the loop current so that the tail mirror's ratio
       stays 10, and the tail's fingers grow to 5/0.625 µm against σ(T).
       MP1 and MP2 keep their 8/2 µm fingers at half the count, so their
       gate area halves. Keeping it (11.3/2.83 µm) slowed the start-up to
       86.8 ns at ss, 1.62 V, 0 °C, and the mismatch probe of the study
       put the area's worth at 1.80 % against 1.92 % of gm's sigma.
     - ``doc/study-sky130.md`` (attempts 0 to 13), ``make corners
       KIT=sky130`` (``doc/corners-sky130.md``) and the 1000-sample draw.
   * - 16
     - Resistors take fractions of a strip, and the chooser takes them in
       steps of an eighth.
     - One R2 strip moved T by about 5 % (finding 19), and the resizing
       needed RL of 4.5 strips.
     - Medium
     - A resistor of a generated array is an even series part and groups
       of 2, 4 or 8 strips in parallel, each part mirrored about the
       middle. ``tuspa design`` tries every such value up to
       ``--max-strips`` with ``--finest`` (default 8), and ``tuspa build``
       takes R1 and R2 from ``design/sky130/feedback.toml``. ``make char``
       passes ``--gbw-margin 0.2 --max-strips 24``: the GBW margin holds
       2.4 GHz in the model for the layout's wiring, and with the default
       5 % the chooser took 86 strips a side for R1 and R2 together.
     - ``tests/res_array.rs``, ``tests/feedback.rs`` and
       ``tests/design_chooser.rs`` (``cargo test``), and the geometric
       check on two built fractional arrays in ``tests/test_geometry.py``.
   * - 17
     - The loop bench's default gmin stepping is ngspice's dynamic one.
     - With fixed decade steps the resized bias failed gmin stepping at up
       to 5 of 77 corners, and ngspice's fallback, a transient operating
       point, read T 5 % low (0.652 against 0.689 at fs, 1.8 V, 80 °C).
     - Medium
     - ``--gmin-steps 1``, ngspice's dynamic gmin stepping, is the
       default, followed by 50 source steps. The bench still refuses a
       transient fallback.
     - ``tests/test_loop.py`` (the counts in the deck, the stiff case at
       the defaults and with fixed steps) and the 17 decks that had
       failed, rerun by hand with the new options.
   * - 18
     - The pd bench's ON operating point landed in the zero-current state
       without the start-up.
     - With the start-up removed, the operating point with PD low found the
       zero-current state at 10 of the 77 corners (all at 80 °C). The bench
       then refused the run, and signoff's faults check counts an error as
       no catch, so ``startup_removed`` went uncaught.
     - High
     - The bench sets nodesets on PG (VDD − 1.2 V) and NG (0.65 V), near
       their ON levels at every corner. They guide only Newton's first
       iterations. On the healthy block they moved ion_ua by at most
       0.02 %, t90 by at most 0.2 ns and ipd_ua, a current of tens of
       nanoamperes against the 1 µA row, by up to 7 %. After extraction PG and NG must
       be labelled in the top cell (``tuspa:fault:startup_removed``).
     - The fault ``startup_removed`` in ``make corners``, and the pd
       stand-ins in ``tests/test_benches.py``, which now carry PG and NG.
   * - 19
     - The characterised gate resistance is a bound, not a measurement.
     - The kit's nfet_01v8 model has no gate current (``igcmod`` and
       ``igbmod`` are 0), so the gate's leakage cannot be measured.
     - Low
     - ``char/core.sp`` prints ``r_in_ohm = 1e9``, the resistance that the
       1 pA ``abstol`` bounds over its 1 mV step, with ``r_in_bound = 1``,
       and ``core.csv`` says so in a comment. The thesis's bounds (3.41)
       and (3.42) barely move with a gate resistance of 1 GΩ or more.
     - ``tests/test_char.py`` (gate leaks of 0.9 and 1.1 GΩ on either
       side of the bound).
   * - 20
     - The chooser holds the gain row at the corners only, and its budget
       takes 3.5 σ of T for the samples.
     - The specification holds gain_enhancement at every corner, not in
       the samples, and the char deck's samples are another draw than the
       benches' (sample 23 read T = 0.7286 in the model and 0.6876 on the
       loop bench). The worst char sample lay 0.0334 above T at tt with one
       netlist and 0.0197 with the next, so a budget on it moved with the
       draw.
     - Medium
     - A ``tt_sample_`` row answers to T, the thesis's bounds and GBW, and
       the budget's floor comes from the corner rows. ``make char`` passes
       ``--sample-sigmas 3.5``, the aim of the plan for a draw of 1000.
     - ``gain_row_holds_at_corners_only`` and the budget tests in
       ``tests/design_chooser.rs`` (``cargo test``), and the draw of 1000
       samples at tt (``doc/study-sky130.md``, Driver resistance).
   * - 21
     - R1 and R2 moved to 2.25 and 15 strips, and the chooser's GBW
       allowance for the wiring fell from 20 % to 10 %.
     - With R1 = 2 and R2 = 12.25 strips, 25 Ω a side put 2 of the 40
       samples above 0.75 (0.753 at sample 36), and with a GBW allowance of
       20 % the budget held no driver past 10 Ω.
     - High
     - ``make char`` passes ``--gbw-margin 0.1 --rs-max 25 --t-margin 0
       --gain-margin-db 0.1 --extraction-shift 0.005 --sample-sigmas 3.5``.
       The least GBW on the schematic fell from 2.411 to 2.24 GHz, 12 %
       over the row, which is what the layout's wiring may now spend
       (issue 17).
     - ``make corners KIT=sky130`` (``doc/corners-sky130.md``) and the
       attempts D1 to D4 of ``doc/study-sky130.md``.
   * - 22
     - The step bench steps on 20 ps and interpolates the band's last
       crossing.
     - On 5 ps steps one run took 16 s, so the 94 step runs of CI took
       about 25 minutes of one core. On 20 ps steps without interpolation
       the stand-in with ζ = 0.5 read 8.795 ns against 8.78 ns by hand.
     - Low
     - The bench steps on 20 ps, 5.7 s a run, and places settle_ns on the
       straight line between the last sample outside the 1 % band and the
       next. At tt the block read 4.010 ns on 20 ps and 3.998 ns on 5 ps
       before the interpolation.
     - ``tests/test_benches.py`` (one pole, 19 and 21 ns, ζ = 0.5 within
       0.01 ns of the hand values).
   * - 23
     - The loop bench takes the driver resistance and the input level from
       signoff's parameters.
     - A row's ``at = { rs = 25 }`` reaches a command bench only as
       ``SIGNOFF_RS``, and ``--vcm-scale`` was a switch that a row could
       not set, so loop_gain_rs and input_cm_loop would have needed bench
       entries of their own.
     - Low
     - ``--rs`` and ``--cm-scale`` default to ``SIGNOFF_RS`` and
       ``SIGNOFF_CM_SCALE``. ``--cm-scale`` replaces ``--vcm-scale`` and
       moves the level as the deck benches' ``cm_scale`` does.
     - ``tests/test_loop.py`` (both parameters from the environment, a
       garbled one refused, ``--cm-scale`` just outside 0 and 1).
   * - 24
     - Blocks are laid out by the compiler, as hierarchical GDS.
     - Until now a block had a SPICE view only, so no row the core sets
       (T, gain enhancement, GBW, offset) could be judged after extraction,
       and the geometric check saw primitives only on their own.
     - High
     - ``src/block/layout.rs`` places a block's instances and devices in the
       tiers of its ``[layout]`` table, each cell in its own ring, and
       wires them above the primitives: pins on metal 2, runs up and down on
       metal 3 and runs across on metal 4, with the levels and cuts taken
       from the kit's routing stack. Nets named in ``mirror`` are routed at
       mirror images about the block's axis. Rings of one supply are joined
       by metal-1 bridges. Each placed cell is one GDS structure, and labels
       stand in the top structure only. Devices of a block are drawn as
       plain rows (``src/block/row.rs``), a PMOS row in an n-well with its
       n-tap ring.
     - ``signoff run signoff/pfbamp_sky130.toml`` (drc, lvs, pex and lef of
       ``amp_core``, ``amp_pfb`` and ``amp_open`` with
       ``parasitics = "rc"``), ``make check-geometry KIT=sky130`` and
       ``tests/block_layout.rs`` (placement, hierarchy, labels, refusals).
   * - 25
     - Primitives offer pins that a block can land a via2 on.
     - The pair's and the mirror's ports were metal-1 straps inside their
       rings, under metal-2 tracks, and the array's tracks were too narrow
       and too short for a via2, so no wire from above could reach them.
     - Medium
     - ``pair_abba`` and ``mirror_cascode`` run each port's strap out through
       the ring on metal 2 (gates and drains up, sources down, so no two
       neighbours leave the same way). ``res_array``'s tracks are wide
       enough for a via2 and at least a via2 long, and its description takes
       ``track_space``. The views of the primitives changed with it, and
       signoff's rebuilt check holds the committed ones equal.
     - signoff's drc of every primitive and block, ``tests/block_layout.rs``.
   * - 26
     - Every second row of ``pair_abba`` is drawn upside down.
     - The bars of A above one row faced the bars of B below the next, so
       the two gate nets coupled across every gap between rows.
     - Low
     - Odd rows are mirrored about their middle, so each gap holds bars of
       one gate net. The nitride cut over the gaps is drawn for the whole
       pair. Measured on the extraction, the coupling of XP to XN moved from
       23.2 to 21.3 fF, because most of it lies elsewhere (row 27).
     - signoff's drc and lvs of ``pair_abba`` and the blocks,
       ``make check-geometry``.
   * - 27
     - The extraction moves T and the GBW far more than the chooser's
       allowance.
     - With the schematic bias, the extracted ``amp_pfb`` reads T of 0.740
       to 0.781 and GBW of 1.03 to 1.37 GHz at the CI corners, against
       0.645 to 0.694 and 2.24 to 3.05 GHz on the schematic
       (``doc/block-sky130.md``, Extracted core). Wiring and the heads'
       contact resistance raise RL, R1 and R2 by 9, 11 and 6 %, and the
       wiring capacitance of the resistor chains' inner nodes, of the
       outputs and of the gates cuts GBW. The schematic views carry no
       diffusion areas, so the sizing never saw the fingers' junction
       capacitance. The chooser held 0.005 of T and 10 % of GBW for
       extraction.
     - High
     - In part. The array's groups of parallel strips stand next to the
       middle, its tracks share rows and are 0.8 µm wide, and the pair's
       drains run beside the other gate, which took T at tt from 0.806 to
       0.766 and GBW from 0.976 to 1.188 GHz against the first layout.
       Issue 18 extracts the bias with the core, and must mend the layout
       or the sizing where a row misses: for example an array in more than
       one row, schematic views with the fingers' diffusion areas, and an
       extraction term in the chooser's budget taken from these runs.
     - ``make extracted-core`` and ``make wiring`` (tables in
       ``doc/block-sky130.md``), and the spec rows' reasons in
       ``signoff/pending``.
   * - 28
     - The block router joins each net's columns by straight runs only.
     - A fixed pin whose run to the net's run across meets another net's run
       cannot be routed; the case ``header_across`` (a header drain on OUTP
       above the array) is refused.
     - Low
     - Not yet: doglegs. ``amp_core``'s floorplan routes without them.
     - ``tests/block_layout.rs``, ``known_miss_header_drain_across_tiers``,
       listed as ``tuspa:test:header_across`` in ``signoff/pending``.
   * - 29
     - The gain items read the extracted ``amp_open`` beside the schematic
       ``pfbamp``.
     - The dc bench places ``amp_open`` itself as the reference of the
       gain row. Once ``amp_open`` has a layout, signoff takes it from its
       extraction while ``pfbamp`` stays a schematic, so
       ``gain_enhancement/schematic`` read 5.54 dB and
       ``input_cm_gain/schematic`` 5.46 dB at ss with low passives, 1.62 V,
       0 °C, where the schematics read 6.35 and 6.29 dB.
     - Medium
     - Both items stay open with a reason that starts with "tool:".
       ``make check-gain-schematic`` stands in: it runs ``dc_x`` of
       ``signoff/xcore_sky130.toml`` on schematics only at the CI corners
       and both input levels, and ``char/gain_schematic.py`` fails under
       6 dB. Once ``pfbamp`` has a layout, both sides are extracted.
     - ``make check-gain-schematic`` in ``make test`` until issue 18,
       ``tests/test_gain_schematic.py``. Since ``pfbamp`` has a layout,
       signoff judges both gain rows on the extracted ``pfbamp`` and
       ``amp_open`` and has no ``/schematic`` items, so both "tool:" rows
       left ``signoff/pending`` and ``make test`` no longer runs the stand-in
       (``make check-gain-schematic`` still runs it by hand).
   * - 30
     - An extracted ``amp_open`` takes minutes for each DC point.
     - Magic's extraction joins some pieces only by resistors of 1e12 Ω
       and more, ngspice's dynamic gmin stepping fails on them, and true
       gmin stepping took about 5 minutes for each dc run, which would
       have taken CI past 60 minutes. The input_cm rows ran each bench at
       the fixed level a second time, the same run as their base rows'.
     - Medium
     - ``benches/dc.sp`` and ``benches/dc_x.sp`` shunt every node by 1 TΩ
       (``.option rshunt``), which brought a run to 80 s. The gain did not
       move (h_dc 14.1955 against 14.1954 at tt). The option stays out of
       the other benches, because 1 TΩ on every node of an extracted
       netlist would add to the power-down current. The input_cm rows
       run at the scaled level only (``at = { cm_scale = 1 }``), and the
       base rows gain_enhancement, loop_gain, gbw and supply_current hold
       the fixed level, with the same limits.
     - ``tests/test_benches.py`` (the dc bench's hand values), the CI time
       in the closing note of issue 17. Since issue 18 the benches read
       the project's own extraction, whose supply pieces are joined (row
       31), so ``benches/dc.sp`` no longer needs the shunt and drops it;
       ``benches/dc_x.sp`` keeps it for Magic's own netlists.
   * - 31
     - The benches simulate the project's own extraction, Magic's netlist
       with the pieces of VDD and VSS that the wells link joined.
     - Magic's resistance extraction meshes the p-well and the n-wells
       under a block as resistive layers (4.4 kΩ and 950 Ω a square).
       Thin tiles give resistors from 0.2 Ω to 1e15 Ω, about 10,000 of
       them on VSS of ``amp_pfb`` alone, which carry no current but took
       90 % of each run: an ac run of the extracted ``amp_pfb`` took 46 s,
       and 4.6 s with VSS as one node. Every row on the extracted
       ``pfbamp`` would have taken CI far past 60 minutes.
     - Medium
     - ``make pex`` takes Magic's netlists of ``pfbamp``, ``amp_open`` and
       ``bias_cgm`` (``signoff extract -D pex=``), and
       ``pex/join_supplies.py`` shorts every resistor of 1 kΩ or more
       between two pieces of one supply. Every other resistor and every
       capacitor stays. ``signoff/pfbamp_sky130.toml`` names the result
       as each cell's ``extracted`` netlist, which signoff matches against
       the schematic and holds to at least half of Magic's capacitance.
       At tt the figures of the two netlists are compared in
       ``doc/block-sky130.md``, Extraction.
     - ``tests/test_join_supplies.py`` (1000 Ω shorted and 999.999 Ω kept,
       a 1000.001 Ω limit, signal nets kept, pieces of one name in two
       cells kept apart, a garbled value, a cut-off cell, a continuation
       line, no cell, a missing file and a zero limit fail), run by
       ``make unit``; the comparison runs named in
       ``doc/block-sky130.md``.
   * - 32
     - The primitives are signed off in ``signoff/primitives_sky130.toml``.
     - The guard ring's lvs is a true "tool:" row. While it sat in the
       block's configuration, the block's verdict could never read
       SIGNOFF PASS, whatever the block.
     - Medium
     - The five primitives and their three structure faults moved to a
       configuration of their own, with the pair's offset rows measured
       by ``benches/pair_offset.sp`` (signoff needs a binding row in an
       analog configuration). The standalone pair took the block's size.
       ``make test`` runs both configurations, and ``.ci/run`` is green
       only when both verdicts are PASS or OPEN.
     - ``.ci/run``; ``doc/primitives-sky130.md`` (hand check of the pair's
       offset sigma against Pelgrom's law).
   * - 33
     - A placed block offers one pin for each port, and metal-2 stubs on
       its rings.
     - ``pfbamp`` places two blocks. Each offered every inner pin of its
       ports, so the router looked for one run across eight columns of PD,
       some deep inside the bias, and found none. The core's only VDD ring
       is the load header's, at its top, so no metal-1 bridge could reach
       the bias.
     - High
     - A placed block offers the pin of each port nearest the other cells'
       pins of that net. Its supplies get a metal-2 stub with a via on the
       nearest ring side where neither the stub nor a straight run to the
       block's edge meets other metal, and they are wired as signal nets.
       VDD runs down over the middle of the core's array and pair on
       metal 3.
     - ``tests/block_layout.rs``, ``pfbamp_is_laid_out``; signoff's drc,
       lvs and lef of ``pfbamp``. A block with no free place for a stub is
       refused with a message, but no case builds one yet.
   * - 34
     - The bias's PG, NG and SU are labelled in ``pfbamp``'s top cell by
       their flat names.
     - Under a layout fault signoff reaches only the nets that the top cell
       labels. The pd bench's nodesets name the bias's PG and NG, so the
       fault ``startup_removed`` could not run its bench on the extracted
       block.
     - Medium
     - ``labels = ["bias/PG", "bias/NG", "bias/SU"]`` in ``[layout]`` puts
       the labels ``Xbias_PG``, ``Xbias_NG`` and ``Xbias_SU``, the names
       of the flat netlist, on a metal-3 or metal-4 wire of each net.
     - ``tests/block_layout.rs``, ``nets_inside_a_placed_block_labelled_by_flat_name``
       and its two refusals; the fault ``startup_removed`` in signoff's
       faults check.
   * - 35
     - ``startup_removed`` ties the injector's gate to VSS instead of
       taking the device out.
     - Without the device, the bias's router finds no run across for SU
       ("net SU: no free run across for 3 columns"), so the patched copy
       did not build and the fault could not be caught.
     - Low
     - The patch ties the gate of ``su_inject`` to VSS in the description,
       so the injector never conducts, in both views. The beta multiplier
       stays at zero current, and the pd bench reads the run's length
       after the PD edge (900 ns on the 1 µs run at 1a2b9f5).
     - signoff's faults check, ``startup_removed`` on
       ``spec:bias_settling``.
   * - 36
     - A deck run by hand outside signoff lacks the kit's HSPICE mode.
     - signoff runs every deck with its own ``.spiceinit``, which sets
       ``ngbehavior=hsa`` as the kit needs. The dc bench's own run folder
       of the extracted ``pfbamp`` at ss with low passives, 1.62 V, 0 °C
       read H_DC and A_DC of 11.785 and 5.941 under signoff, and 12.338
       and 6.056 when ngspice ran the same ``run.sp`` by hand without that
       file, 0.23 dB more gain enhancement; the loop bench read T 0.632
       and 0.643. Tightening reltol changed neither reading in either
       mode.
     - Medium
     - Compare netlists or settings through ``signoff sim`` (as the
       comparison of Magic's and the joined netlists in
       ``doc/block-sky130.md``, Extraction, does), or give ngspice
       signoff's ``spice/.spiceinit`` through ``SPICE_USERINIT_DIR``.
       ``make hand-checks`` writes ``ngbehavior=hsa`` into its own
       ``.spiceinit``. The scratch runs of issue 17 that removed
       capacitance by net in ``doc/block-sky130.md`` (Extracted core) were
       not checked for this.
     - Found while checking the dc bench's tolerance at issue 18; no test.
   * - 37
     - Each resistor of ``amp_res`` stands in a row of its own.
     - The rows arrangement (issue 18, to cut the inner nodes' wiring
       capacitance) centres every resistor on the axis in x, but the two
       sides of each pair of resistors (RL, R1 and R2 on the P and N
       sides) stand in neighbouring rows, about 4 µm apart in y. A
       gradient of sheet resistance in y then shifts RL on one side
       against the other, which the interleaved row cancelled. Monte
       Carlo draws no gradient, so no bench sees it, and the geometric
       check proves the centroids in x only.
     - Medium
     - Not yet. Splitting each resistor over two rows mirrored in y
       (P N / N P) would restore the common centroid in both axes.
     - Not yet covered; found by reading the layout.
   * - 38
     - The chooser takes the extraction shift of T with its sign, on both
       edges of its band.
     - The chooser held 0.005 of T for extraction under its ceiling only,
       and refused a negative shift. After extraction T read 0.012 lower
       at tt than on the schematic (0.659 against 0.671), so the gain row,
       which the chooser had held with 0.1 dB of margin on the schematic,
       missed at ss with low passives, 1.62 V, 0 °C (5.95 dB) and at the
       scaled input level at 80 °C (5.81 dB).
     - High
     - ``--extraction-shift`` is T after extraction less T on the
       schematic at tt, of either sign, and it moves the floor of the band
       (the gain row) as it moves the ceiling (the T rows). ``make char``
       passes the measured −0.012, and the chooser picked R2 = 14.5 strips
       (3794 Ω, 14 in series and a pair in parallel) with T at tt 0.6876
       on the schematic.
     - ``tests/design_chooser.rs``: ``floor_rises_with_a_negative_shift``
       (−0.0121 inside, −0.0122 past the floor), ``budget_terms_by_hand``
       (the floor 0.005 lower with the default shift), the refusal of a
       shift that is not finite; the rows after extraction in
       ``doc/block-sky130.md``, Results after extraction.
   * - 39
     - The core's VSS reaches the bias through one stub route.
     - ``pfbamp`` wires the supplies of its two blocks as signal nets,
       with a single cut at each level, 0.33 µm of metal 3 and 0.3 µm of
       metal 4, and the core's 0.6 mA of supply current returns along it.
       In Magic's netlist NBIAS stands 29.6 mV higher at tt than in the
       joined netlist (0.8118 against 0.7823 V, read by hand from copies
       of the pd run folders of doc/block-sky130.md, Extraction), while
       the supply current
       is the same; the join shorts the route through the substrate, which
       links both blocks' wells, and reads 0.15 dB more gain enhancement.
     - Medium
     - Not yet. Wide supply straps with rows of cuts between the core's
       and the bias's rings would make the drop small and the joined
       netlist exact in this.
     - ``doc/block-sky130.md``, Extraction (the comparison at tt); listed as
       ``tuspa:case:vss_stub_route`` in ``signoff/pending``.
   * - 40
     - CI ran past its 55 minutes for ``make test`` with every row on the
       extracted block.
     - On a clean clone at aebb064 with 2 cores, ``make test`` reached the
       faults of ``signoff/pfbamp_sky130.toml`` and was stopped by
       ``.ci/run``'s limit of 3300 s. The spec check alone took 2616 s.
       Other runs shared the machine meanwhile, so the figure is high.
     - High
     - Benches and CI cut where the rows allow it: the pd run ends 500 ns
       after the PD edge (the row's limit is 100 ns; a bias still off
       reads 400 ns), the dc bench solves two points of VD instead of three
       (the middle one was never read), the dc bench takes one gmin step
       and then source steps, hysteresis and startup take a 100 and a 20 ns
       largest step (their figures moved by under 0.15 mV and 7 ns), the
       step run ends 25 ns after the edge, 5 ns past the settling row's
       window, and ``cargo test`` reuses the release build. No row, sample
       count or corner was dropped.
     - ``tests/test_benches.py`` (the run lengths of the pd and step stand-ins,
       the right-half-plane step case's overshoot of 911.7 % by hand); the
       CI time in the closing note of issue 18.
   * - 41
     - PD's high level unnamed.
     - PD high below VDD leaves the header and PD inverter partly on, so
       the power-down current row fails.
     - Medium
     - The Pins table says to drive PD from logic on VDD.
     - ``benches/pd.sp``, PD at VDD.
