=====================================
Lisma design review and its coverage
=====================================

1. Purpose
==========

This document tracks every case that reviewers with no part in the plan
worked through the Lisma architecture, together with its severity, the
change it caused in the plan or the reason for leaving the plan as it
was, and the test or run that guards against it. Rows R1 to R9 repeat
the findings of the Design review of the first plan, and row N1 adds a
case found on a later reading of the plan. Rows R10 to R14 repeat the
findings of the Review of the layout plan. Rows N2 to N5 hold the cases
found at the review after step 4, which led to the repair of the
primitives' sign-off, and rows N6 to N8 the cases found at the review
after step 6. Rows R15 to R20 repeat the findings of the Review of the
folded-cascode plan, with the tests and runs of steps 7a and 7b that
cover them, and rows R21 to R23 the Findings of the review after step 7,
with the tests and runs of the repair that followed. Section 3 maps the brief's proof rows to the tests and fault
entries that hold them.

2. Findings
===========

The table below gives each case in its own row, and a step number in the
last column refers to the order of work in Lisma architecture, section 11.
Every figure in the failing-case and fix columns comes from the
schematic-level ngspice runs of the plan's sizing that the Design review
of the first plan reports. The sizing runs of step 4 repeated the cases
of rows R1 to R3 at schematic level, and their last column names those
runs by the labels of the datasheet Lisma miller_amp: two-stage Miller
error amplifier, section 5. Step 5 repeated them on the extracted
layout in run L2 of the same datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At tt, 1.80 V and 27 C the first sizing, a 40/0.5 pair with a 2/2
       load, gave an offset sigma of about 2.25 mV by hand and 2.4 to
       2.5 mV in mismatch runs of 40 and 200 seeds. The mean with three
       sigma on either side therefore spread to 7.5 to 8 mV, which is
       outside the 6 mV limit.
     - High
     - The pair grows to 80/1 in eight fingers and each load device to
       4/4 in two fingers, which lowers sigma to about 1.2 mV (Lisma
       architecture, section 7.2).
     - Run S2, ``signoff run signoff/miller.toml``, holds the item
       offset/schematic at all eight corners over 40 fixed-seed samples
       each. The sigma lies between 1.20 and 1.22 mV, and the worst mean
       with three sigma is -4.10 mV at ff_hot (datasheet section 8). On
       the extracted layout, run L2 holds the offset row at all eight
       corners with a sigma of 1.28 to 1.33 mV and a worst band end of
       -4.21 mV at ff_hot_low (datasheet section 7).
   * - R2
     - Once the pair and load were enlarged on their own, the pole of the
       first-stage mirror moved down toward the crossover. The phase
       margin then fell to 44 to 51 degrees at ff and -40 C with low MIM
       and 60 fF and 150 fF of wiring on the two high-impedance nodes.
     - High
     - The second stage now runs at 60 uA, with M7 at twelve times the
       bias diode and M6 at 24/1 in six fingers. With the same wiring the
       margin is 58 to 67 degrees, and the supply current is 76 to 81 uA.
     - Runs W1 to W6, ``make wiring``, add the wiring to a copy of the
       netlist and run the ac bench at ff_cold. With M6 at 24/1 the margin
       was 56.92 deg with 60 fF on first_out and 150 fF on OUT, and
       55.09 deg with 60 fF on the mirror node and 150 fF on first_out.
       M6 is now 24/0.5 (datasheet section 10), which gives 62.25 deg
       without wiring, and 61.12 and 59.24 deg with the same two wirings
       (datasheet section 9). Run W7 puts 60 fF on first_out and on
       load_gate and 150 fF on OUT together and gives 59.47 deg at
       ff_cold. On the layout, run E1 (``make wiring-read``, also run by
       ``make hand`` in CI) reads 13.52 fF on first_out, 7.62 fF on
       load_gate and 50.87 fF on OUT to VSS and VDD, and run L2 holds the
       phase margin row on the extracted netlist at all eight corners,
       with 60.92 deg at ff_cold as the least (datasheet sections 7
       and 9).
   * - R3
     - At ss, 1.62 V and -40 C the tail had only 0.117 V across it
       against a Vdsat of 0.150 V with the inputs at 0.40 V. At 0.50 V
       the unity-gain frequency dropped to 4.97 MHz and the PSRR to
       45.6 dB, although the plan offered a window up to 0.50 V and
       measured both figures only at 0.40 V.
     - Medium
     - The window now ends at 0.45 V. The pair's nwell is tied to its
       common source, the tail is sized for a lower Vdsat, and the binding
       rows ugbw_cm_low, ugbw_cm_high and psrr_cm_high hold both edges of
       the window.
     - Run S2 holds the icmr items ugbw_cm_low, ugbw_cm_high and
       psrr_cm_high at schematic level at all eight corners, with 7.38 MHz
       and 55.52 dB at ss_cold and 0.45 V. Run O1 gives the tail 67 mV
       across it there against a saturation voltage of 89 mV, so the tail
       leaves saturation at the window's upper edge and the rows still
       hold (datasheet section 6). Run L2 holds the same rows on the
       extracted netlist at all eight corners, with 6.09 MHz at ss_hot and
       55.51 dB at ss_cold as the least (datasheet section 7). The crossing study, which records
       0.50 V as a case beyond the window, is step 8.
   * - R4
     - The locked offset row of the folded amplifier carried no stretch
       key, so it would have blocked the release even though the brief
       treats every folded figure as a stretch goal.
     - Medium
     - The row was given ``stretch = true`` in the locked limits before
       they were handed over.
     - Not built yet: step 7, where ``signoff validate`` checks the lock
       and the folded run must list the row as a stretch row.
   * - R5
     - Applied inside the tiler, the removed-finger fault would have
       tripped the centroid check and stopped the build, and a build that
       crashes proves nothing about the checks. Mirrors with one finger per
       device of a 1:1 pair failed the same check.
     - Medium
     - The fault's patch now removes the finger only when the cell is
       written, after the tiler has done its checks. Each device of a 1:1
       mirror is drawn with two fingers in an ABBA pattern, in which each
       single finger of A ends on a diffusion break (``DA|BB|AD``), and only
       patterns that claim a common centroid must meet the one-grid-step
       limit.
     - The tiler part is covered by the cargo integration tests in
       ``tests/mirror.rs``, which measure the centroid error of ABBA and
       of the 1:2:12 pattern and expect named errors for invalid
       parameters. The ABBA over BAAB pattern of the diff pair is covered
       by ``tests/diffpair.rs``: the test
       ``common_centroid_in_one_two_and_four_rows`` holds both centroids
       to one grid step in x and y, ``lopsided_pattern_refused`` expects
       the named error for patterns that are off centre in x or in y, and
       ``centroid_limit_edges`` tries the limit itself and one value past
       it on either device. The layout-only variant of the fault is the
       ``[[fault]]`` entry ``removed_finger_layout`` of the primitives
       configuration. Its patch drops one output finger from the mirror's
       layout after the tiler's checks, the build succeeds, and
       ``signoff run`` reports it caught by LVS. The Miller variant is
       the ``[[fault]]`` entry ``removed_mirror_finger`` of the Miller
       configuration, which drops one of M4's two fingers from both views
       of mirror_n_load. Run F2 reports it caught by the Miller LVS
       against the xschem netlist (datasheet Lisma miller_amp: two-stage
       Miller error amplifier, section 13).
   * - R6
     - The dummy rule could not be kept with single-finger units. M3 and
       M4 drawn between two dummies leave drains at both ends of the row,
       and M8 alone in the middle shares its drain with M5 or M7.
     - Medium
     - Every unbroken run of one device must hold an even number of
       fingers. An odd run is refused with an error that names the
       parameter, unless a diffusion break closes it.
     - The cargo tests ``tile::pattern::tests::odd_run_needs_break`` and
       ``tile::pattern::tests::even_runs_end_on_sources``, and the lvs and
       drc items of ``signoff run`` in the primitives configuration on
       mirror_n_load, mirror_p_bias and mirror_lvt_x4. For the diff pair,
       ``tile::array::tests::cross_coupled_refusals`` and ``named_errors``
       in ``tests/diffpair.rs`` refuse an odd number of fingers per side
       in a row, and the lvs and drc items pass on diffpair_p_input and
       diffpair_n, whose dummies share only the common source.
   * - R7
     - M6 has to be an nfet_01v8 device, but the switch primitive could
       only draw nfet_01v8_lvt, so the Miller LVS would have failed on the
       device type.
     - Medium
     - The switch primitive takes the device kind as a parameter, with
       nfet_01v8_lvt as the default and nfet_01v8 as the other choice.
     - The cargo tests ``both_kinds_build_and_lvt_has_lvtn``,
       ``default_kind_is_lvt``, ``boost_netlist`` and ``m6_netlist`` in
       ``tests/switch.rs`` build the switch in both kinds and check the
       model name of every device, and ``named_errors`` refuses
       pfet_01v8. In ``signoff run`` of the primitives configuration the
       lvs items pass on switch_boost (nfet_01v8_lvt) and switch_m6
       (nfet_01v8). In run L2 of the Miller configuration the lvs item
       passes on miller_amp, whose driver instance is switch_m6 at
       24/0.5 in nfet_01v8, against the xschem netlist's M6.
   * - R8
     - The LEF writer put its output straight into the committed views,
       so the rebuilt comparison always compared a file with itself and
       could never find a stale view.
     - Low
     - The writer now puts LEF under the build folder, ``make views``
       copies it into the committed views, and the ``[[rebuilt]]`` item
       compares the two sets.
     - The ``[[rebuilt]]`` item of the primitives configuration, which
       compares ``lef/*.lef`` with ``build/lef/*.lef``, and the
       ``make views`` target that copies them. The Miller and folded
       configurations take the same item when they are built in steps 5
       and 7.
   * - R9
     - Work items 1 and 3 of the first plan each needed more than three
       hours including their flow runs. A single Miller sign-off already
       takes 344 ngspice runs, or about 25 CPU minutes.
     - Medium
     - The work is cut into eight steps of about three hours each (Lisma
       architecture, section 11).
     - No test applies. The sizes of the eight issues cover it.
   * - N1
     - A guard ring that reaches the VSS pin only through the substrate
       passes DRC, LVS, the guard-ring check and the benches. An example
       is the P+ ring of M6 with its metal track to VSS left out. LVS
       passes because the extractor joins the ring to VSS through the
       substrate.
     - Medium
     - The plan extends the guard-ring check of step 2. It must also
       follow each P+ ring to the cell's VSS pin through li1, metal and
       vias alone, and its tests must include a ring that is closed but
       not wired.
     - The guard-ring check follows each ring's li1 through mcon, met1
       to met4 and their vias, and never through tap, diffusion or the
       substrate. A P+ ring must reach a VSS label and an N+ ring must
       reach a labelled port. The pytest case ``nmos_untied`` in
       ``tests/test_guard_ring.py`` draws a closed ring with no metal to
       VSS and expects the check to fail it, and ``nmos_closed`` and
       ``pmos_tied_s`` expect wired rings to pass. The same file runs the
       check on every built cell, where each ring passes tied to VSS,
       VDD or the diff pair's common source S.
   * - R10
     - netgen on the Rust netlist, which keeps its dummies, against the
       xschem netlist does not match, pfet 11 against 5 and MIM 25
       against 9. With shorted devices ignored it still fails, because a
       switch dummy written ``S S S VSS`` is shorted only once the block
       ties S to VSS.
     - High
     - The comparison flattens the Rust netlist first and then drops
       every MOS whose drain, gate and source share one net and every MIM
       unit whose plates share one net (Lisma architecture, section 9.2).
     - ``tests/test_compare.py`` flattens a case block whose switch
       dummy is tied to S inside its subcircuit, with S on VSS in one
       instance and on a signal net in the other. Both dummies are
       dropped, the diode-connected mirror device is kept, and netgen
       matches the result to a drawn flat block and fails a copy with one
       switch longer. Run C1, ``make compare``, keeps 19 devices, drops
       12 and reports a unique match, and the README's test command runs
       it. The fault ``changed_driver_length`` draws M6 0.6 um long in
       the generator alone, and run C2 fails the figures and netgen
       (datasheet Lisma miller_amp: two-stage Miller error amplifier,
       section 12).
   * - R11
     - The halved-cap patch drawing four of nine units in a 3 x 3
       cap_miller is refused by the caparray's own check, and a failed
       build is no catch.
     - Medium-high
     - The patch redraws cap_miller as a 2 x 2 array of four units, as
       in run H4, halves the xschem Cc alike and builds with ``make cells
       xschem``. The block places Cc from its pins (Lisma architecture,
       section 8.5).
     - The Miller fault ``halved_miller_cap`` with fails =
       ``spec:phase_margin``. Run F1 gives 38.63 to 49.98 deg on the
       extracted faulted layout, under 55 deg at all eight corners, and
       run F2 reports the fault caught (datasheet Lisma miller_amp:
       two-stage Miller error amplifier, section 13).
   * - R12
     - Comparing the two netlists with the offset row's 40 samples draws
       mismatch on different devices, 12 dummies and 9 MIM lines more in
       the Rust netlist, about 0.4 mV apart against a 0.05 mV tolerance,
       in 246 runs.
     - Medium
     - The comparison runs without mismatch, ``--samples 0``, and
       mismatch stays with the offset row (Lisma architecture, section
       9.2).
     - Run C1 makes six runs, tt, ss_hot and ff_cold on each netlist,
       and its largest offset difference is 0.00113 mV at ss_hot against
       0.05 mV. ``tests/test_compare.py`` holds the offset tolerance with
       cases just inside and just past it.
   * - R13
     - A mirror bench that printed one name per output, and rows named
       mirror_ratio_error, would find no value against the locked rows
       mirror_out1_error and mirror_out2_error. A sampled row with no
       corners runs at tt only.
     - Medium
     - The bench prints out1_error_pct and out2_error_pct once each, and
       the locked rows list all eight corners.
     - ``tests/test_mirror_bench.py`` runs the committed mirror bench on
       a behavioural mirror whose outputs carry 2.1 and 11.4 times the
       reference and expects +5.00 % and -5.00 % under exactly those two
       names, with cases just inside and past each row's limits. Run M1
       and run S2, ``signoff run signoff/primitives.toml``, hold both rows
       at all eight corners over 40 samples each (datasheet Lisma
       primitive cells, section 5.4).
   * - R14
     - A per-net wiring reader that sums every capacitor on first_out
       spends the 60 fF on cap_miller's own fringe to its sheet, about
       78 fF, which sits between first_out and OUT and adds to Cc. The
       three wiring figures were never run together.
     - Medium-low
     - Per-net figures count capacitance to VSS and VDD only, and one
       wiring run at ff_cold puts 60, 60 and 150 fF on together (Lisma
       architecture, section 7.4).
     - ``tests/test_wiring.py`` runs checks/wiring.py on hand-written
       netlists in tests/cases/. It holds cases just inside and past each
       of the three limits, both orders of the worst net and of INP
       against INN, the first_out to OUT coupling written in either net
       order and kept out of both figures, MIM units kept out, and a
       missing file, no subcircuit, a garbled value, a negative value and
       a missing net, each of which must fail. Run E1 gives 63.71 fF of
       coupling apart from the 13.52 fF of first_out, and run X1 sums the
       first_out lines a second way to the same 13.52 fF. Run W7 is the
       combined run (datasheet Lisma miller_amp: two-stage Miller error
       amplifier, section 9).
   * - N2
     - The primitives configuration had no binding row, and signoff
       refuses an analog configuration whose every row is stretch. Its
       spec item therefore stood open on a tool row that could never
       leave the pending list, so no release could be cut.
     - High
     - The specification gives mirror_p_bias two binding rows,
       mirror_out1_error and mirror_out2_error, derived from the
       amplifier's current budget (Lisma architecture, section 8.1), and
       the mirror bench measures them. The tool row is gone.
     - Run S2 ends in SIGNOFF PASS with both mirror rows held at every
       corner, both faults caught, and no primitives row on the pending
       list. The worst band is -11.00 % on OUT1 at ff_cold against 15 %.
   * - N3
     - The mirror generator refused most ratio lists unless a pattern
       was given. Nine of 13 randomly drawn parameter sets within the
       documented limits were refused, plain 1:1 mirrors with two
       fingers a unit among them.
     - Medium
     - The generator chooses a pattern for any ratio list and finger
       count. It mirrors pairs about the centre, orders the leftover
       fingers at the centre for the nearest centroids, and puts a
       diffusion break beside every odd run (datasheet Lisma primitive
       cells, section 5.2).
     - The cargo test ``automatic_pattern_sweep`` in ``tests/mirror.rs``
       builds 240 mirrors, 1:k and 1:j:k for j and k from 1 to 4 with 1
       to 4 fingers a unit on all three device kinds. Every case builds
       and ends every run on a source or a break, and 234 hold every
       output within one finger pitch of the reference. The six 1:1 and
       1:1:1 mirrors of one finger a unit are listed misses. The unit
       tests of ``tile::pattern`` cover the search's order limit, its
       choice among scores in both orders, and the rows that it shares
       with the earlier symmetric interleave. The new cells
       mirror_n_bias and mirror_lvt_x3 pass drc, lvs, pex, lef and
       rebuilt in run S2.
   * - N4
     - The boost switch, 75 um of nfet_01v8_lvt in 30 fingers, read
       14.65 ohm against the 10 ohm of the stretch row switch_ron, and
       its channel alone needs about 110 um to reach 10 ohm.
     - Low
     - switch_boost is now 26 fingers of 5 um, 130 um in all, chosen
       from four recorded sizes. The datasheet gives its gate capacitance
       and gate charge beside the on-resistance, because the boost design
       trades one against the other.
     - Run S2 prints switch_ron as met at 8.62 ohm at tt with the wiring.
       Run H2, ``make hand``, holds it within 12.2 % of the channel and
       contact sum against a 20 % tolerance. Run G1 gives 202.5 fF of gate
       capacitance at 1.8 V against a hand figure of 224.5 fF (datasheet
       Lisma primitive cells, sections 7.2 and 7.3).
   * - N5
     - On a fresh machine with an empty HOME, ``make cells`` passed and
       the README's test command stopped at once with "No module named
       pytest", because the system Python refuses pip installs and only
       the CI script made a venv.
     - Medium
     - The Makefile makes its own venv with pytest on the first
       ``make test``. The CI script installs only what apt must provide
       and then calls the README's two commands.
     - A run of ``make cells`` and then ``make test signoff hand`` in a
       fresh clone with an empty HOME and without the CI script, and the
       CI script itself, which no longer makes the venv.

   * - N6
     - A 1:1 mirror without dummies, for example nfet_01v8_lvt at W 4.1 um
       and L 2.5 um with one finger a unit, failed DRC on li.3, li.6 and
       li.c2 at the strip's end, and LVS reported port IN without its two
       gates. The reference's drain lay at the strip's end, past the
       gates' li1 bar, so its diode tie stood 60 nm from the bar. The
       fault held for all three device kinds with one or two fingers a
       unit.
     - High
     - The bar's li1 is drawn out over the tie of a reference drain that
       lies past the gates (datasheet Lisma primitive cells, section 5.3).
       A break may now stand beside a dummy, so a 1:1 mirror of one
       finger a unit is drawn ``D|AB|D``.
     - The cargo test ``bare_strip_ties_end_drains_to_the_gates`` in
       ``tests/mirror.rs`` fails without the repair. The sweep
       ``automatic_pattern_sweep`` now draws 0, 1 and 2 dummies, 720
       cases. The edge cells mirror_n_bare, mirror_lvt_bare, mirror_p_bare
       and mirror_p_three_outputs pass drc, lvs, pex, lef and rebuilt in
       run S4, and run SW1, ``make sweep``, passes all 720 mirrors in drc
       and lvs (datasheet Lisma primitive cells, section 10).
   * - N7
     - A pair of two fingers a side in one row, for example pfet_01v8 at
       W 5.95 um and L 1 um, was refused as ``DAABBD``, which is not
       common-centroid, although ``ABBA`` with A's drains at the island's
       ends is.
     - Medium
     - A row is drawn in pairs for an even count a side over an even
       number of rows, or a multiple of four in an odd number, and
       otherwise in singles, ``D|ABBA|D``, with a break beside each
       dummy. An odd count a side in one row, and a count that does not
       split evenly over the rows, are refused with an error that names
       fingers (datasheet Lisma primitive cells, section 6.2).
     - The unit tests ``tile::array::tests::cross_coupled_rows_in_pairs``,
       ``cross_coupled_rows_in_singles`` and ``cross_coupled_refusals``,
       and the cargo test ``pair_sweep`` in ``tests/diffpair.rs`` over 1
       to 8 fingers a side in 1, 2 and 4 rows on three kinds (run P1). The
       cell diffpair_p_two_fingers passes drc, lvs, pex, lef and rebuilt in
       run S4, and run SW1 passes all 60 accepted pairs in drc and lvs.
   * - N8
     - The pending list held no row for the Miller amplifier's stretch
       rows input_noise and cmrr, which ``signoff run`` reports missed, nor
       for the listed misses of the pattern sweep and the mirror ratio
       check, so CI printed a list that left out figures not yet met.
     - Medium
     - The lock licenses the families stretch:BLOCK:ROW and
       miss:TEST:CASE (Lisma architecture, section 8.4), and the pending
       list holds a row for each unmet stretch row and each listed miss.
       An own check, checks/stretch_rows.py, compares the stretch rows of
       every configuration's specification and report with the list.
     - ``make hand`` runs the check in CI after ``make signoff``, and
       ``tests/test_stretch_rows.py`` holds a missed row without its
       pending row, a stale row, two rows in both orders, and missing and
       garbled reports, each of which must fail.

   * - R15
     - Every row of the locked folded configuration was stretch, and
       ``signoff`` refuses an analog configuration with no binding row
       measured by a bench, so folded could never pass.
     - High
     - supply_current is binding in the folded lock at the same 100 uA as
       the Miller amplifier's, the PMU's quiescent budget (Lisma
       architecture, section 8.1). Every other folded row stays stretch.
     - ``signoff run signoff/folded.toml`` in CI judges supply_current at
       the eight corners. Run R2 of the datasheet Lisma folded_amp held it
       on the xschem netlist (SIGNOFF OPEN, with the layout's item
       folded:spec:supply_current on the pending list). Run L2 holds it on
       the extracted layout of sizing attempt F13 at every corner, with
       43.39 uA at ff_hot at worst, and ends in SIGNOFF PASS, so that item
       has left the list (datasheet Lisma folded_amp, section 6). Run L3
       repeats it with the two folded faults caught.
   * - R16
     - A cascode-gate bias branch fed by a PMOS copy into a diode stacked on
       a mirror output is a current source in series with a current sink,
       so a 2 % high feed lifts NCG by about 0.17 V and M4C falls into
       triode. PCG's branch had no NMOS sink at all and floated.
     - High
     - Each bias stack is a diode of the cascode's kind over a device of
       the mirror's kind whose gate is also on CG, in triode, so one current
       sets it. NCG is fed by the PMOS copy M15 and PCG pulled by the NMOS
       copy M13 of IBIAS (datasheet Lisma folded_amp, section 1). The
       primitive draws the stack inside each cascode mirror (datasheet Lisma
       primitive cells, section 5.6).
     - The cargo test ``netlist_holds_every_device_and_dummy`` in
       ``tests/cascode.rs`` holds MSTACK's gate and MSTACKC's drain on CG.
       The folded schematic run R3 at eight corners with 40 offset
       samples, the saturation margins of run S3 at both edges of the
       window, and the start-up run U3, in which NCG and PCG reach their
       operating points from their feeds. In the layout run L2 of the
       datasheet Lisma folded_amp, lvs matches folded_amp with both
       cascode cells and their bias stacks to the xschem netlist. After
       extraction every row is met except the stretch rows input_noise
       and area, and gain_cm_low is 60.44 dB at ss_hot at worst
       (datasheet section 6). The saturation margins and the start-up
       are those of runs S3 and U3 at schematic level, because their
       benches read the schematic netlist.
   * - R17
     - At ss, 125 C, 1.62 V and OUT = 0.30 V a 32/4 sink and a 32/1 LVT
       cascode need about 0.36 V together, so the output cascode leaves
       saturation and the gain at the lower edge fell to 49 dB.
     - Medium
     - The sinks M3 and M4 (240/4 at 10.29 uA) and the cascodes M3C and
       M4C (120/1 LVT at 3.79 uA) work in weak inversion, and the NCG
       stack's diode is drawn in the cascodes' fingers (sizing attempt
       F13 of the datasheet Lisma folded_amp).
     - The icmr bench at eight corners in run R3 gives gain_cm_low of
       60.46 dB at worst (ss_hot) on the schematic, and in the layout run
       L2 60.44 dB at ss_hot on the extracted netlist, so no
       stretch:folded:gain_cm_low row is needed. Run S3 gives M4 and M4C
       positive margins at INP = 0.30 V at every corner, at schematic
       level, and no margin is taken after extraction (datasheet Lisma
       folded_amp, sections 6 and 8).
   * - R18
     - A cascode row drawn like the mirror row shares diffusion between
       neighbouring devices, so X1 shorts to X2 and primitives LVS fails.
       A quarter-width bias diode is also an odd run.
     - High
     - Every run is an island of its own in both rows, with a break at
       every change of device, and the rows share one gate pitch. The tiler
       refuses a row in which one region would carry two nets (datasheet
       Lisma primitive cells, section 5.6).
     - The cargo tests ``shared_cascode_diffusion_is_refused``,
       ``every_run_is_an_island_of_its_own`` and
       ``cascode_pattern_sweep``, the primitives sign-off S7 of
       mirror_n_cascode and mirror_p_cascode at the sizes of sizing
       attempt F13 in drc, lvs, pex, lef and rebuilt, and run SW3, which passes all 216 cases of the cascode
       sweep in drc and lvs. In the layout run L2 of the datasheet Lisma
       folded_amp, drc is clean and lvs matches folded_amp with both
       cascode cells to the xschem netlist, so X1 and X2 stay apart in
       the block (datasheet section 6).
   * - R19
     - No release may be cut while signoff/pending holds a row, and the
       stretch:, miss: and release2: rows had no stated way out, so the
       first release could never be cut.
     - Medium
     - Lisma architecture, section 8.4, gives each family its exit: met or
       passed, or out of reach with analysis and three recorded attempts.
       The release2: rows go when those blocks are signed off.
     - CI prints the pending list. checks/stretch_rows.py in ``make hand``
       fails on a missed stretch row without its row and on a row whose
       figure is met after extraction, and lets a row met on the schematic
       alone stay (``tests/test_stretch_rows.py``). The release check comes
       with step 9.
   * - R20
     - The CI budget of Lisma architecture, section 10, left out the
       primitives' 320 mismatch runs and the folded comparison, so it
       understated the load by about 60 percent.
     - Low
     - Section 10 gives the measured times and the folded share.
     - ``make signoff`` prints the time of each configuration's run in CI,
       and the closing note of step 7a gives the times of its final run.
   * - R21
     - The sinks and cascodes sit in weak inversion for headroom at
       OUT = 0.30 V, so the sinks give most of the input noise, and their
       58 fingers of 10/4 um stood in one row 295 um long. The cascode form
       drew one row pair only, so folded_amp was 318 x 60 um, 19093 um2,
       with half of its width empty.
     - High
     - The cascode form draws two or more row pairs, each pair an equal
       share of every device's fingers, with a tap strap and a rail
       between pairs (datasheet Lisma primitive cells, section 5.6). Sizing
       attempt F14 gives every sink finger count a multiple of 4, and
       folded_amp places the sinks in two row pairs and its pair in one row,
       so that both bands are about 160 to 180 um wide (datasheet Lisma
       folded_amp, sections 4 and 12.1). The area row is worked in the
       attempts A1, A2, A3 and F15 of that datasheet's section 4.4 and
       stays on the pending list with its best figure.
     - The cargo tests ``two_and_four_pairs_draw_equal_shares``,
       ``uneven_split_over_pairs_is_refused_naming_rows``,
       ``no_region_of_any_pair_carries_two_nets``,
       ``straps_between_pairs_keep_rows_within_latchup`` and
       ``every_device_centred_across_the_pairs`` in ``tests/cascode.rs``.
       Run S8 of the datasheet Lisma primitive cells signs off
       mirror_n_cascode_two_pairs, and run SW4 passes the 432 cases of the
       cascode sweep, 216 of them in two and four pairs, in drc and lvs.
       Run L5 of the datasheet Lisma folded_amp ends in SIGNOFF PASS on the
       sinks in two row pairs, with the cell at 180.12 x 69.15 um,
       12455 um2, and every row that run L2 met still met.
   * - R22
     - At ss_cold with INP at 0.45 V the tail M5 had -7.6 mV of saturation
       margin (run S3), because the pair's source-gate voltage of 1.12 V
       left it 55 mV.
     - Medium
     - folded_amp takes a pair of its own, diffpair_p_folded at 120/0.7 a
       side, whose source-gate voltage there is 1.076 V (sizing attempt
       F14). A replica of M5 in the tail bench gives the margin on any
       netlist, the extracted one included.
     - Run S4 of the datasheet Lisma folded_amp gives M5 at least
       +31.5 mV at every corner and both edges of the window on the
       schematic, with the replica within 0.01 mV of M5's own figure. Run
       T2 gives at least +31.2 mV on the extracted layout of run L5, at
       ss_cold with INP at 0.45 V.
   * - R23
     - Pairs in four rows of fingers 6.7 to 7.7 um wide were refused for
       the latch-up distance of their inner rows, where a tap strap
       between rows would draw them.
     - Medium-low
     - Every MOS primitive draws a tap strap between rows wherever a row
       would lie past the latch-up distance, and refuses only a row that
       is too wide even between two taps (Lisma architecture, section 5).
       The pair places its straps mirrored about its middle so that the
       common centroid holds, the mirror draws one under the drain tracks
       between its two rows, and the cascode form draws one between every
       two row pairs.
     - The cargo tests ``four_rows_of_wide_fingers_draw_one_strap``,
       ``every_row_within_latchup_distance_of_a_tap``,
       ``straps_are_mirrored_and_none_can_go`` and ``wide_pair_sweep`` in
       ``tests/diffpair.rs``, ``two_rows_of_wide_fingers_draw_one_strap``,
       ``every_row_within_the_latchup_distance`` and ``wide_mirror_sweep``
       in ``tests/mirror.rs``, and the latch-up tests of
       ``tests/switch.rs``. Run S11 of the datasheet Lisma primitive cells
       signs off diffpair_p_four_rows, a pair in four rows of 8 um fingers
       with one strap, and mirror_p_two_rows_wide, two rows of 16 um
       fingers with one strap. Run SW5 passes the 72 accepted pairs, the
       12 wide ones among them, and run SW6 the 728 mirrors, 8 wide ones
       in two rows among them, in drc and lvs.

3. Proof rows of the brief
==========================

The brief asks two kinds of proof of the generated amplifier. The table
below names, for each, the tests and fault entries that hold it and the
runs that show it.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Proof row
     - State
     - Held by
   * - Planted faults caught
     - 3 of 3 kinds
     - The halved Miller cap is the Miller fault ``halved_miller_cap``,
       caught by spec:phase_margin. The removed mirror finger is the
       Miller fault ``removed_mirror_finger``, caught by the Miller LVS,
       and its layout-only variant ``removed_finger_layout`` of the
       primitives configuration, caught by its LVS. The deleted
       guard-ring segment is ``deleted_ring_segment`` of the primitives
       configuration, caught by the guard-ring check. Run F2 shows both
       Miller faults caught, and run S2 of the datasheet Lisma primitive
       cells both primitives faults.
   * - Generator netlist against hand schematic
     - Figures and netgen
     - ``make compare``, in the README's test command, compares the ac
       figures of both netlists at three corners and runs netgen on the
       flattened Rust netlist against the xschem netlist. Run C1 passes
       both. ``tests/test_compare.py`` holds its tolerances, its
       flattening and its inputs, and the fault ``changed_driver_length``
       guards it (run C2).
