=====================================
Lisma primitive cells: datasheet
=====================================

1. Design
=========

Lisma draws five primitives for sky130A: the current mirror, the
common-centroid differential pair, the cap_mim_m3_1 unit array, the NMOS
switch, and the guard ring with its tap strap. Each cell of cells.toml is
written from one description as GDS, LEF and a SPICE subcircuit. Every
shape lies on the 5 nm grid. Every MOS device sits inside a closed ring
of its body's tap, which is the device's only body contact. Dummies close
both ends of every strip and share diffusion only with a source. Ports are
labelled on met1 or met2 in the top cell, and VSS is the one substrate net
of every cell.

The kit's latch-up rules LU.2 and LU.3 keep every diffusion less than 15
um from a tap of its body. The ring, with any tap strap that a pair or a
mirror draws across it, is each device's only tap, so the mirror, the
cascode mirror, the pair and the switch refuse a row whose farthest
point lies 14.5 um or more from its nearer tap, a bottom or top side of
the ring or a strap, with an error that names w (cascode_w for a cascode
row). The 0.5 um margin leaves room for Magic's own measure from the
tap's edge. Magic had reported LU.2 on a trial cascode mirror of 16 um
mirror fingers, whose mirror row reached 15.9 um from the ring, before
the check existed. One row of a 1:1 mirror of two fingers a unit is
refused from a finger of 25.37 um (run P3), and a four-finger nfet_01v8
switch at L = 0.5 um from 22.12 um, which the cargo test
``one_row_refused_only_past_its_width`` in ``tests/switch.rs`` holds. A pair and a two-row mirror draw a tap strap between rows wherever a
row would lie too far from the ring (sections 5.1 and 6.4), and the
cascode form draws one between every two row pairs (section 5.6). Each
of them therefore refuses only a row that is too wide between two taps,
a pair from a finger of 24.13 um in any number of rows (run P2) and a
1:1 mirror of two fingers a unit from 26.525 um in two rows (run P3).

The guard ring is drawn inside every MOS cell, and the tap strap inside
the MIM arrays and across a pair or a two-row mirror whose rows need one.
Neither is signed off as a cell of its own, because a cell of taps alone
holds no device for LVS.

2. Runs that made the figures
=============================

Every figure in sections 4 to 10 comes from one of the runs below. Runs
B2, S2 and H2 were made on commit 5e60d30, runs B4, S3 and H3 on commit
87548ad, runs B5, W2, P1 and SW1 on commit ab600bc, run S4 on commit
4830ddb, runs B6, B7, S8 and SW4 on commit 6842550, and runs W1, M1, G1, B3, M2 to M4, SW2, SW3, S5 to S7, H4 and H5 on the
commits that they name. Commit 4830ddb changes no generator and no cell of commit ab600bc. The design attempts of sections 7.2 and 8.2 were made in a scratch
copy or a working tree with ``signoff extract`` and ngspice at tt and
27 C, on the commits that they name. Runs B4, S3 and H3 give the same
figures as runs B2, S2 and H2 for every cell that commits 8219cca and
87548ad left unchanged. Run SW5 was made on commit a084ef9, run S9 on
commit 07f926a, and runs B8 and P2 on commit 32e769f. These commits
change no generator and no cell between them. Runs B10, S10 and SW6
were made on commit 5e58969, and run P3 on commit 7d2ff92, which changes
only a test.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Corner and what it gives
   * - B2
     - ``lisma build`` (``make cells``)
     - No corner. Reported capacitance, centroid errors and offsets.
   * - S2
     - ``signoff run signoff/primitives.toml``
     - Extraction at typical gives area and wiring capacitance. The ron
       bench runs at tt on the extracted netlist with wire resistance,
       and the mirror bench at the eight corners with 40 samples each.
       The run ended in SIGNOFF PASS.
   * - H2
     - ``make hand`` (``signoff extract`` and ngspice)
     - tt and 27 C. Capacitance from an AC run of each extracted array,
       and the switch's channel resistance from the kit model.
   * - W1
     - ``cargo test --release --test mirror automatic_pattern_sweep --
       --nocapture``
     - No corner, on commit d61999d. Patterns and centroid spreads of the
       240 mirrors of the automatic pattern's sweep.
   * - M1
     - ``signoff sim signoff/primitives.toml mirror --samples 40 -j 2``
     - The eight corners on commit 4ba6d4d, 40 mismatch samples at each.
       Output-current errors of the extracted mirror_p_bias in one row.
       Run S2 gave the same worst figures on the same cell, and run S3
       the same figures at every corner.
   * - G1
     - ``signoff extract signoff/primitives.toml switch_boost``, then
       ``signoff sim signoff/primitives.toml gate_cap --corner tt``
     - tt and 27 C on commit 6876e40, which draws switch_boost as run S2
       does. Gate capacitance and gate charge of section 7.3.
   * - B3
     - ``lisma build`` (``make cells``)
     - No corner, on commit 5be09f2, where mirror_p_bias was drawn in two
       rows. Centroid offsets and row pitch of the two-row mirror.
   * - M2
     - ``signoff run signoff/primitives.toml``
     - Every check on commit 5be09f2, where mirror_p_bias was drawn in
       two rows, the mirror bench at the eight corners with 40 samples
       each. Size, wiring and output-current errors of the two-row
       mirror. The run ended in SIGNOFF PASS.
   * - M3
     - ``signoff sim signoff/primitives.toml mirror --corner ff_cold
       --samples 200 -j 8``
     - ff_cold on commit 5be09f2, where mirror_p_bias was drawn in two
       rows, 200 mismatch samples. Output-current errors of the two-row
       mirror.
   * - M4
     - ``make cells`` and ``signoff run signoff/primitives.toml --only
       lvs,pex``, then the command of run M3, and again with
       ``--samples 40``
     - ff_cold on commit 8219cca in a scratch copy, 200 and 40 mismatch
       samples. Output-current errors of mirror_p_bias in one row.
   * - B4
     - ``lisma build`` (``make cells``)
     - No corner, on commit 87548ad. Reported capacitance, centroid
       errors and offsets, and the row pitch of mirror_p_bias_two_rows.
   * - S3
     - ``signoff run signoff/primitives.toml``
     - Every check on commit 87548ad, twelve cells. Extraction at
       typical gives area and wiring capacitance. The ron bench runs at
       tt on the extracted netlist with wire resistance, and the mirror
       bench on mirror_p_bias at the eight corners with 40 samples each.
       The run ended in SIGNOFF PASS.
   * - H3
     - ``make hand``, after run S3
     - tt and 27 C on commit 87548ad. The checks of run H2 on both arrays
       and switch_boost. Its last step, ``make wiring-read``, reads the
       wiring of the extracted Miller amplifier, whose figures this
       datasheet does not give.
   * - B5
     - ``lisma build`` (``make cells``)
     - No corner, on commit ab600bc. Patterns, centroid errors and offsets
       of the edge cells of sections 5.3 and 6.2.
   * - W2
     - ``cargo test --release --test mirror automatic_pattern_sweep --
       --nocapture``
     - No corner, on commit ab600bc. Patterns and centroid spreads of the
       720 mirrors of the automatic pattern's sweep.
   * - P1
     - ``cargo test --release --test diffpair pair_sweep -- --nocapture``
     - No corner, on commit ab600bc. Accepted and refused pairs of the
       144 cases of the pair's sweep.
   * - SW1
     - ``make sweep``, pinned to four cores
     - No corner, on commit ab600bc. drc and lvs of every accepted case of
       both sweeps, 780 cells. The run ended in SIGNOFF PARTIAL with both
       checks passed.
   * - S4
     - ``signoff run signoff/primitives.toml``
     - Every check on commit 4830ddb, seventeen cells. Extraction at
       typical gives area and wiring capacitance, and the benches run as
       in run S3. The run ended in SIGNOFF PASS.
   * - SW2
     - ``make sweep``, pinned to four cores
     - No corner, on commit 6a18ca6, before the cascode rows were split.
       drc and lvs of every accepted case of the three sweeps, 996 cells.
       The run ended in SIGNOFF PARTIAL with both checks passed.
   * - SW3
     - ``make sweep``, pinned to four cores
     - No corner, on commit abbefeb. The cases of run SW2 with the cascode
       rows of section 5.6 as they are now drawn. The run ended in SIGNOFF
       PARTIAL with both checks passed.
   * - S5
     - ``signoff run signoff/primitives.toml``
     - Every check on commit c0a4989, nineteen cells. Extraction at
       typical gives area and wiring capacitance, and the benches run as
       in run S3. The run ended in SIGNOFF PASS.
   * - S6
     - ``signoff run signoff/primitives.toml``
     - Every check on commit 153f144, twenty-one cells. Extraction at
       typical gives area and wiring capacitance, and the benches run as
       in run S3. The run ended in SIGNOFF PASS.
   * - S7
     - ``signoff run signoff/primitives.toml``
     - Every check on commit b48ec70, twenty-one cells, with
       mirror_n_cascode and mirror_p_folded_bias at the sizes of sizing
       attempt F13. The run ended in SIGNOFF PASS.
   * - H4
     - ``signoff sim signoff/primitives.toml mirror_n_cascode
       mirror_p_cascode --corner tt,ss_hot,ff_cold`` and
       checks/output_resistance.py, the cascode step of ``make hand``
     - tt, ss_hot and ff_cold on commit ba6708c, on the cells of run S5
       extracted, mirror_n_cascode at 1:3:3.
   * - H5
     - the command of run H4
     - tt, ss_hot and ff_cold on commit b48ec70, on the cells of run S7
       extracted. Output-current errors and output resistances of both
       cascode mirrors (section 5.7).
   * - H6
     - ``make hand``
     - tt, ss_hot and ff_cold on commit b73f7aa, on the cells extracted
       by ``signoff sim``. Output-current errors and output resistances of
       both cascode mirrors with the sinks of sizing attempt F14 in two row
       pairs (section 5.7).
   * - B6
     - ``lisma build`` (``make cells``), then ``cmp`` of every file in
       build/gds, build/spice and build/lef against the same build on
       commit 34a1905
     - No corner, on commit 6842550. Size, pitches, straps and centroid
       offsets of mirror_n_cascode_two_pairs (section 5.6), and the
       one-pair cells byte-identical.
   * - B7
     - ``lisma build --cells FILE --out DIR``, where FILE holds
       mirror_n_cascode_two_pairs with rows = 4
     - No corner, on commit 6842550. Size, straps and centroid offsets of
       the four-pair drawing (section 5.6).
   * - S8
     - ``signoff run signoff/primitives.toml``
     - Every check on commit 6842550, twenty-two cells, with
       mirror_n_cascode_two_pairs added. The run ended in SIGNOFF PASS.
   * - SW4
     - ``make sweep SWEEP_FAMILIES=cascode``, pinned to two cores
     - No corner, on commit 6842550. drc and lvs of the 432 cascode cases,
       216 in one pair and 216 in two and four pairs. The run ended in
       SIGNOFF PARTIAL with both checks passed.
   * - S9
     - ``signoff run signoff/primitives.toml``
     - Every check on commit 07f926a, twenty-two cells with
       diffpair_p_four_rows. Extraction at typical gives area and wiring
       capacitance, and the benches run as in run S3. The run ended in
       SIGNOFF PASS.
   * - B8
     - ``lisma build`` (``make cells``)
     - No corner, on commit 32e769f. Tap straps, row pitch and centroid
       errors of diffpair_p_four_rows (section 6.4).
   * - P2
     - ``cargo test --release --test diffpair -- --nocapture``
     - No corner, on commit 32e769f. Strap counts and refused widths of
       section 6.4 and the 12 wide pairs of its sweep.
   * - SW5
     - ``cargo run --release --locked --example sweep -- build/sweep
       pair``, then ``signoff run build/sweep/sweep.toml --only drc,lvs``,
       pinned to one core
     - No corner, on commit a084ef9. drc and lvs of the pair family alone,
       the 60 accepted pairs of section 6.3 and the 12 wide pairs of
       section 6.4. The run ended in SIGNOFF PARTIAL with both checks
       passed.
   * - B10
     - ``lisma build`` (``make cells``), then ``cmp`` of every file in
       build/gds, build/spice and build/lef against the same build on
       commit 95ea3e2
     - No corner. Size, row pitch, strap count and centroid offsets of
       mirror_p_two_rows_wide (section 5.1), and the 26 cells of commit
       95ea3e2 byte-identical.
   * - P3
     - ``cargo test --release --test mirror -- --nocapture``
     - No corner. Widths at which a two-row mirror draws its strap and
       at which one and two rows are refused (sections 1 and 5.1), and
       the 8 wide mirrors of the sweep.
   * - S10
     - ``signoff run signoff/primitives.toml --only
       drc,lvs,lef,rebuilt``
     - Four checks on twenty-five cells, with mirror_p_two_rows_wide
       added. LVS gives each cell's area. The run ended in SIGNOFF
       PARTIAL with all four checks passed.
   * - S11
     - ``signoff run signoff/primitives.toml``, within ``make test
       signoff hand``
     - Every check on commit 9f23084, twenty-five cells, both faults
       caught. The run ended in SIGNOFF PASS.
   * - SW7
     - ``make sweep``, pinned to four cores
     - No corner, on commit 158a932. drc and lvs of all three families,
       1232 cells. The run ended in SIGNOFF PARTIAL with both checks
       passed.
   * - SW6
     - ``cargo run --release --locked --example sweep -- build/sweep
       mirror``, then ``signoff run build/sweep/sweep.toml --only
       drc,lvs``, pinned to two cores
     - No corner. drc and lvs of the mirror family alone, the 720
       mirrors of section 5.2 and the 8 wide mirrors in two rows of
       section 5.1. The run ended in SIGNOFF PARTIAL with both checks
       passed.
   * - S12
     - ``signoff run signoff/primitives.toml``
     - Every check on commit 1875480, twenty-five cells, both faults
       caught. Extraction at typical gives area and wiring capacitance,
       and the benches run as in run S3. The run ended in SIGNOFF PASS.

3. Cells
========

The cells that CI builds and signs off are listed below with their
parameters. W is the width of one finger, and fingers counts one ratio
unit of a mirror, one side of a pair, or the whole switch. A mirror or a
pair in 2 rows splits these fingers evenly over the rows, and a cascode
mirror in two row pairs splits them evenly over the pairs. A MIM array
with one dummy ring draws a ring of dummy units around its active units,
and one with no dummy ring draws the active units alone.
mirror_p_bias_two_rows is the two-row drawing of mirror_p_bias. It is
signed off as a primitive size, and no block uses it. mirror_n_cascode and
mirror_p_cascode hold the sinks and the load of the folded-cascode
amplifier at the sizes of its sizing attempt F14 (datasheet Lisma
folded_amp), drawn in fingers that keep every row within the latch-up
distance of section 1, and mirror_n_folded_bias and mirror_p_folded_bias
hold its two bias mirrors. diffpair_p_folded is its input pair.
mirror_n_cascode_two_pairs holds the sinks of sizing attempt F13 in two
row pairs, with the reference at 8 units (section 5.6).
diffpair_p_four_rows is a pair in four rows that draws a tap strap between
its middle rows (section 6.4), and mirror_p_two_rows_wide a mirror in two
rows that draws one between its rows (section 5.1). These three are signed
off as primitive sizes, and no block uses them.

.. list-table::
   :header-rows: 1
   :widths: 20 12 18 50

   * - Cell
     - Primitive
     - Device
     - Parameters
   * - mirror_n_load
     - mirror
     - nfet_01v8
     - W 2 um, L 4 um, 2 fingers a unit, ratio 1:1, pattern
       ``DA|BB|AD``
   * - mirror_n_bias
     - mirror
     - nfet_01v8
     - W 2 um, L 2 um, 2 fingers a unit, ratio 1:1, automatic pattern
   * - mirror_p_bias
     - mirror
     - pfet_01v8
     - W 4 um, L 1 um, 4 fingers a unit, ratio 1:2:12, automatic pattern
   * - mirror_p_bias_two_rows
     - mirror
     - pfet_01v8
     - W 4 um, L 1 um, 4 fingers a unit, ratio 1:2:12, 2 rows, automatic
       pattern
   * - mirror_p_two_rows_wide
     - mirror
     - pfet_01v8
     - W 16 um, L 1 um, 2 fingers a unit, ratio 1:2, 2 rows, automatic
       pattern
   * - mirror_lvt_x4
     - mirror
     - nfet_01v8_lvt
     - W 1 um, L 0.5 um, 2 fingers a unit, ratio 1:4, automatic pattern
   * - mirror_lvt_x3
     - mirror
     - nfet_01v8_lvt
     - W 1 um, L 0.5 um, 1 finger a unit, ratio 1:3, automatic pattern
   * - mirror_n_bare
     - mirror
     - nfet_01v8
     - W 1 um, L 0.5 um, 2 fingers a unit, ratio 1:1, no dummies,
       automatic pattern
   * - mirror_lvt_bare
     - mirror
     - nfet_01v8_lvt
     - W 4.1 um, L 2.5 um, 1 finger a unit, ratio 1:1, no dummies,
       automatic pattern
   * - mirror_p_bare
     - mirror
     - pfet_01v8
     - W 2 um, L 1 um, 1 finger a unit, ratio 1:1, no dummies, automatic
       pattern
   * - mirror_p_three_outputs
     - mirror
     - pfet_01v8
     - W 2 um, L 1 um, 2 fingers a unit, ratio 1:1:1:1, no dummies,
       automatic pattern
   * - mirror_n_folded_bias
     - mirror
     - nfet_01v8
     - W 2 um, L 2 um, 2 fingers a unit, ratio 1:1:1, automatic pattern
   * - mirror_p_folded_bias
     - mirror
     - pfet_01v8
     - W 8 um, L 1 um, 1 finger a unit, ratio 5:13:5:4, automatic pattern
   * - mirror_n_cascode
     - mirror, cascode form
     - nfet_01v8 under nfet_01v8_lvt
     - W 10 um, L 4 um, 1 finger a unit, ratio 8:20:20 in two row pairs,
       automatic pattern, cascode W 5 um, L 1 um, stack of 4 lower fingers
       under 24 diode fingers
   * - mirror_n_cascode_two_pairs
     - mirror, cascode form
     - nfet_01v8 under nfet_01v8_lvt
     - W 10 um, L 4 um, 1 finger a unit, ratio 8:24:24 in two row pairs,
       automatic pattern, cascode W 5 um, L 1 um, stack of 3 lower fingers
       under 24 diode fingers
   * - mirror_p_cascode
     - mirror, cascode form
     - pfet_01v8 under pfet_01v8
     - W 1.5 um, L 1.5 um, 8 fingers a unit, ratio 1:1, automatic
       pattern, cascode W 1.5 um, L 1.5 um, stack of 1 lower finger under
       13 diode fingers
   * - diffpair_p_input
     - diffpair
     - pfet_01v8
     - W 10 um, L 1 um, 8 fingers a side in 2 rows
   * - diffpair_p_folded
     - diffpair
     - pfet_01v8
     - W 10 um, L 0.7 um, 12 fingers a side in 1 row
   * - diffpair_n
     - diffpair
     - nfet_01v8
     - W 2 um, L 0.5 um, 4 fingers a side in 2 rows
   * - diffpair_p_two_fingers
     - diffpair
     - pfet_01v8
     - W 5.95 um, L 1 um, 2 fingers a side in 1 row
   * - diffpair_p_four_rows
     - diffpair
     - pfet_01v8
     - W 8 um, L 1 um, 8 fingers a side in 4 rows
   * - switch_boost
     - switch
     - nfet_01v8_lvt
     - W 5 um, L 0.15 um, 26 fingers (130 um in all)
   * - switch_m6
     - switch
     - nfet_01v8
     - W 4 um, L 0.5 um, 6 fingers (24 um in all)
   * - cap_miller
     - caparray
     - cap_mim_m3_1
     - 8.95 x 8.95 um units, 3 x 3, group TOP of 9 units, no dummy ring
   * - cap_2x2
     - caparray
     - cap_mim_m3_1
     - 5 x 5 um units, 2 x 2, groups A and B of 2 units, one dummy ring

4. Sign-off of every cell
=========================

Every cell passed drc (the kit's KLayout deck and Magic's full rules),
lvs, pex, lef and rebuilt in run S12, which also caught both faults of
the configuration and ended in SIGNOFF PASS. Runs S2 to S9, S11 and M2
had passed the same checks on the cells of their commits, and run S10
passed drc, lvs, lef and rebuilt. The table below
gives each cell's size from its LEF, its area, and the wiring
capacitance that extraction found, all from run S12. Run S7 gave the same
figures for the cells that it held, except mirror_n_cascode and
mirror_p_folded_bias, which it held at the sizes of sizing attempt F13.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18 20

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Ports
   * - mirror_n_load
     - 29.22 x 6.70
     - 195.8
     - 8.1
     - IN OUT VSS
   * - mirror_n_bias
     - 17.22 x 6.70
     - 115.4
     - 5.6
     - IN OUT VSS
   * - mirror_p_bias
     - 82.45 x 9.41
     - 775.9
     - 181.1
     - IN OUT1 OUT2 VDD
   * - mirror_p_bias_two_rows
     - 43.75 x 15.14
     - 662.4
     - 147.1
     - IN OUT1 OUT2 VDD
   * - mirror_p_two_rows_wide
     - 10.04 x 38.54
     - 386.9
     - 73.7
     - IN OUT VDD
   * - mirror_lvt_x4
     - 11.84 x 5.70
     - 67.5
     - 5.5
     - IN OUT VSS
   * - mirror_lvt_x3
     - 7.66 x 5.70
     - 43.7
     - 2.8
     - IN OUT VSS
   * - mirror_n_bare
     - 5.52 x 5.68
     - 31.4
     - 2.7
     - IN OUT VSS
   * - mirror_lvt_bare
     - 7.94 x 8.78
     - 69.7
     - 4.1
     - IN OUT VSS
   * - mirror_p_bare
     - 5.05 x 6.79
     - 34.3
     - 7.7
     - IN OUT VDD
   * - mirror_p_three_outputs
     - 13.91 x 7.99
     - 111.1
     - 26.5
     - IN OUT1 OUT2 OUT3 VDD
   * - mirror_n_folded_bias
     - 21.80 x 7.30
     - 159.1
     - 9.6
     - IN OUT1 OUT2 VSS
   * - mirror_p_folded_bias
     - 41.00 x 14.01
     - 574.4
     - 127.1
     - IN OUT1 OUT2 OUT3 VDD
   * - mirror_n_cascode
     - 157.32 x 47.10
     - 7409.8
     - 467.8
     - IN OUT1 OUT2 MIDDLE1 MIDDLE2 CG VSS
   * - mirror_n_cascode_two_pairs
     - 174.48 x 47.10
     - 8218.0
     - 520.8
     - IN OUT1 OUT2 MIDDLE1 MIDDLE2 CG VSS
   * - mirror_p_cascode
     - 64.06 x 10.79
     - 691.2
     - 150.7
     - IN OUT MIDDLE CG VDD
   * - diffpair_p_input
     - 18.06 x 30.17
     - 544.9
     - 118.1
     - D1 D2 G1 G2 S
   * - diffpair_p_folded
     - 30.90 x 16.05
     - 495.9
     - 123.9
     - D1 D2 G1 G2 S
   * - diffpair_n
     - 9.79 x 14.06
     - 137.6
     - 16.2
     - D1 D2 G1 G2 S VSS
   * - diffpair_p_two_fingers
     - 14.02 x 12.00
     - 168.2
     - 34.0
     - D1 D2 G1 G2 S
   * - diffpair_p_four_rows
     - 12.90 x 51.57
     - 665.3
     - 140.0
     - D1 D2 G1 G2 S
   * - switch_boost
     - 14.68 x 12.95
     - 190.1
     - 44.6
     - D G S VSS
   * - switch_m6
     - 8.68 x 11.95
     - 103.7
     - 11.3
     - D G S VSS
   * - cap_miller
     - 34.14 x 33.66
     - 1149.2
     - 89.4
     - TOP BOT VSS
   * - cap_2x2
     - 28.40 x 29.85
     - 847.7
     - 39.1
     - A B BOT VSS

The generator's centroid error is 0 nm for every device of every pair,
for every group of both arrays and for every device of every mirror but
mirror_lvt_x3, whose offsets section 5.2 gives (runs B2 and B4), and
mirror_lvt_bare and mirror_p_bare. Their ``AB`` puts each device half a
finger pitch off the centre, -1395 and +1395 nm at a pitch of 2790 nm
and -645 and +645 nm at 1290 nm, so each output lies one finger pitch
from its reference (run B5). The
devices of mirror_p_bias_two_rows are also 0 nm off the centre in x and
in y (run B4), as those of mirror_p_bias in two rows were in run B3.

mirror_p_bias_two_rows is 53 % as long as mirror_p_bias and 5.73 um
taller, and takes 15 % less area (run S3). Its wiring is 34 fF less. The
met2 drain tracks are half as long, and each drain's met1 strap runs
from row to row. The two-row drawing measured the same size, area and
wiring as mirror_p_bias in run M2 on commit 5be09f2.

Commit 8219cca changed two cells of the Miller amplifier. Before it,
switch_m6 was drawn at L = 1 um, and cap_miller had one ring of dummy
units around its 3 x 3 active units. The table below gives both cells
as run S2 measured them on commit 5e60d30.

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 18 16

   * - Cell
     - Drawn as
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - switch_m6
     - W 4 um, L 1 um, 6 fingers
     - 12.68 x 11.95
     - 151.5
     - 13.4
   * - cap_miller
     - 3 x 3 units in one dummy ring
     - 54.85 x 53.24
     - 2920.2
     - 134.3

5. Current mirror
=================

5.1 Design
----------

A mirror is one strip of fingers, or two rows of them. The units are
interleaved so that each output's centroid sits on or near the
reference's, and a run of one device with an odd number of fingers ends
on a diffusion break. The active gates rise to a shared poly bar, which
is tied to the reference drain IN. Each drain net has its own met2 track
above the bar, and the sources run down on met1 to the ring. The
dummies' gates fall to a poly bar of their own below the strip and are
tied to the end source. The port order is IN, the outputs (OUT, or OUT1
and on), then the rail, VDD for a PMOS mirror and VSS for an NMOS one.
The generator reports each device's centroid as a signed offset from the
centre of the strip's gates, negative to the left, and as its magnitude.

The mirror is drawn in one row unless cells.toml gives rows = 2, as it
does for mirror_p_bias_two_rows. With rows = 2, every device's fingers
are split evenly over two rows, and both rows carry one pattern. The
second row is drawn mirrored in y above the drain tracks, with its gate
bar under its diffusion and its dummies' bar above it, so that both rows
reach the same track of each drain net. Each drain strap of the second
row runs down to the via of the finger below it. The second row's
sources run up on met1 to the top side of the ring, and its gate bar is
tied to IN like the first row's. One closed ring surrounds both rows.
The table below gives the vertical plan of a two-row mirror from the
bottom.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Place
   * - Row 0 dummy bar
     - 0.30 um below row 0's diffusion
   * - Row 0 diffusion
     - W high
   * - Row 0 gate bar
     - 0.35 um above row 0's diffusion
   * - Drain tracks
     - from 0.40 um above row 0's gate bar, one met2 track per drain
       net on a pitch of 0.60 um
   * - Tap strap, where latch-up needs one
     - 0.41 um of tap midway between the two gate bars, under the
       drain tracks
   * - Row 1 gate bar
     - 0.40 um above the last track
   * - Row 1 diffusion
     - 0.35 um above row 1's gate bar, W high
   * - Row 1 dummy bar
     - 0.30 um above row 1's diffusion

Because each device holds half of its fingers in each row, its centroid
lies midway between the rows, and because both rows carry one pattern,
its centroid along the rows is that of the one row. The generator
reports the offsets along the rows as for one row, and the offsets
across the rows, which are zero by construction, as
``centroid_offset_nm.A.y`` and on, and the row pitch as
``row_pitch_nm``. The rows of mirror_p_bias_two_rows lie 7.66 um apart
(run B4). The netlist gives each device its whole finger count over both
rows, with the drain and source areas and perimeters of both rows added,
and one dummy at each end of each row.

Each row of a two-row mirror faces the other row on its inner edge, so
the ring's bottom and top sides are its only taps, and a row of wide
fingers lies too far from them. Wherever a row would lie 14.5 um or more
from the ring's sides, the generator draws a strap of tap, licon and li1
across the ring, midway between the two rows' gate bars and under the
met2 drain tracks. The strap runs into the ring's left and right sides and
so carries the rail, VSS for an NMOS mirror and VDD for a PMOS mirror. It
carries no met1, so the drain straps of both rows and their vias cross
it. The space between the gate bars is at least 1.70 um, with two drain
nets, and holds the strap's 0.41 um with more than the ring's clearance
of 0.5 um to each bar's npc, so no gap of the plan widens and the rows lie
as far apart as without the strap. The generator reports the number of
straps as ``tap_straps``.

The table below gives the strap's limits for a 1:1 mirror of two fingers
a unit at L = 1 um, which the tests hold for nfet_01v8 and pfet_01v8
alike where the row names no kind, and the figures of
mirror_p_two_rows_wide, with the run that made each.

.. list-table::
   :header-rows: 1
   :widths: 46 34 20

   * - Figure
     - Value
     - Run
   * - two rows, finger width with no strap
     - up to 13.345 um
     - P3
   * - two rows, finger width with one strap
     - 13.35 to 26.52 um
     - P3
   * - two rows, first refused finger (nfet_01v8)
     - 26.525 um, naming w
     - P3
   * - one row, first refused finger (nfet_01v8)
     - 25.37 um, naming w
     - P3
   * - mirror_p_two_rows_wide, size
     - 10.04 x 38.54 um
     - B10, S10
   * - mirror_p_two_rows_wide, area
     - 386.9 um2
     - S10
   * - mirror_p_two_rows_wide, sign-off
     - drc, lvs, lef and rebuilt passed, then every check
     - S10, S11
   * - mirror_p_two_rows_wide, row pitch and straps
     - 19.06 um and 1
     - B10
   * - mirror_p_two_rows_wide, farthest diffusion from a tap
     - 9.24 um, 17.15 um from the ring alone
     - P3
   * - mirror_p_two_rows_wide, centroid offsets of A and B in x and y
     - 0 nm
     - B10
   * - wide mirrors of the sweep, drc and lvs passed
     - 8 of 8
     - SW6

Each of two rows takes a wider finger than one row, because the strap
lies nearer its row than the ring's top side lies to one row, whose
tracks stand between it and that side. mirror_p_two_rows_wide reports
the figures of a 1:2 mirror of 4 um fingers in two rows by name, with
``tap_straps`` at 1 against 0. Every cell of commit 95ea3e2 draws no
strap and is byte-identical in GDS, SPICE and LEF after the change (run
B10).

The parameters below are refused with an error that names them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Case
     - Parameter
     - Reason
   * - rows other than 1 or 2
     - rows
     - the mirror is drawn in one or two rows
   * - rows = 2 with an odd finger count of any device
     - rows
     - the count cannot be split evenly, and the error gives the counts
   * - a pattern with a different number of rows than rows
     - pattern
     - the pattern must give every row
   * - a two-row pattern whose rows differ, or whose row does not draw
       half of each device's fingers
     - pattern
     - both rows carry one pattern of the halved counts
   * - a row whose farthest point lies 14.5 um or more from its nearer
       tap, a side of the ring or the strap
     - w
     - the latch-up distance of section 1

The cargo tests of ``tests/mirror.rs`` build the 1:2:12 mirror of
mirror_p_bias in two rows, and mirror_p_bias_two_rows from cells.toml.
They check that both rows draw one slot order with their gates at the
same x, that each case above is refused with its parameter, and that the
circuit holds M1 at W = 16 um in 4 fingers, M2 at 32 um in 8 and M3 at
192 um in 48. They also check that the two-row cell is between 50 % and
55 % as long as the one-row mirror and takes less area. For the strap
they check that two rows of 14 and 20 um fingers, 1:1 and 1:2 in both
kinds, draw one strap, between the rows and within the span of the met2
tracks, with 0.5 um or more to every diffusion, poly, npc, licon and li1
of the rows. They also check that the two-row cells of cells.toml draw
none, that every row of a two-row mirror of 1:1, 1:2 or 1:1:1, with
fingers from 1 um to 26 um in steps of 1 um, lies within 14.5 um of a
tap, that a single row too wide is refused naming w, and that the wide
cell reports the centroid figures of a narrow one.

5.2 Automatic pattern
---------------------

When cells.toml gives no pattern, the generator chooses one for any
ratio list and finger count. Each device puts a quarter of its fingers,
in pairs, into each half of the strip, and the two halves mirror each
other about the centre, so these fingers keep every centroid on the
centre. Within a half the pairs are interleaved so that every device is
spread along it. The fingers left over, up to three a device, fill the
centre. The generator tries every order of them, with every choice of
break sides that ends each odd run on a break, and keeps the order that
puts the outputs' centroids nearest the reference's. Ties go to the
least offset of any device and then to the fewest breaks. A break may
be drawn between a dummy and the centre, where it brings an output
nearer the reference. A 1:1 mirror of one finger a unit is therefore
drawn ``D|AB|D``, with the two fingers on one shared source, and its
dummies share diffusion with no other device. Every dummy stays at the
strip's end and shares diffusion only with a source or with nothing.

The search is bounded by count. A centre with more than 5040 orders
has each leftover pair split into two single fingers that flank it
symmetrically, and a ratio list with more than seven devices of odd
finger count is refused with an error that names the ratio. A pattern
given in cells.toml is drawn as it is, and an odd run in it without a
break is refused with an error that names the fingers.

With two rows the generator chooses the pattern of the halved counts
and draws it in both rows. The table below gives the pattern that the
generator chose for each mirror of cells.toml that names none, and the
devices' centroid offsets along the rows. The offsets of mirror_p_bias
and mirror_p_bias_two_rows come from run B4 and the others from run B2.

.. list-table::
   :header-rows: 1
   :widths: 18 14 34 20 14

   * - Cell
     - Fingers
     - Pattern
     - Offsets (nm)
     - Pitch (nm)
   * - mirror_p_bias
     - 4, 8, 48
     - one mirrored row of pairs, no break
     - 0, 0, 0
     - 1290
   * - mirror_p_bias_two_rows
     - 2, 4, 24 in each of 2 rows
     - ``DCCCCCCBBCCCCCCAACCCCCCBBCCCCCCD`` in both rows
     - 0, 0, 0
     - 1290
   * - mirror_n_bias
     - 2, 2
     - ``DA|BB|AD``
     - 0, 0
     - 2290
   * - mirror_lvt_x4
     - 2, 8
     - ``DBBBBAABBBBD``
     - 0, 0
     - 790
   * - mirror_lvt_x3
     - 1, 3
     - ``DB|ABBD``
     - -115, +225
     - 790

The cargo test ``automatic_pattern_sweep`` in ``tests/mirror.rs`` builds
720 mirrors without a pattern. They are the ratio lists 1:k and 1:j:k
for j and k from 1 to 4, with 1 to 4 fingers a unit and 0, 1 or 2
dummies at each end, on nfet_01v8 at 1/0.5 um, nfet_01v8_lvt at
0.42/0.15 um and pfet_01v8 at 2/1 um a finger. Every case builds, holds
its dummies at the ends and none inside, and ends every run on a source
or on a drain at its island's end, which is a break or a strip's end
without a dummy. In 711 cases every output's centroid lies within one
finger pitch of the reference's (run W2). The nine misses are listed in
the test, which fails if the misses change, and stand on the pending
list as one row. They are the mirrors 1:1:1 with one finger a unit, with
each of 0, 1 and 2 dummies, on each of the three device kinds. Of three
single fingers at most two can share a diffusion, so a break always lies
between the reference and one of its outputs. The table below gives the
pattern with one dummy and the distance of the farther output from run
W2.

.. list-table::
   :header-rows: 1
   :widths: 22 22 28 28

   * - Device
     - Pattern of 1:1:1
     - Output to reference (nm)
     - Finger pitch (nm)
   * - nfet_01v8
     - ``D|B|AC|D``
     - 1350
     - 790
   * - nfet_01v8_lvt
     - ``D|B|AC|D``
     - 1000
     - 440
   * - pfet_01v8
     - ``D|B|AC|D``
     - 1850
     - 1290

The nearer output, C, lies one finger pitch from the reference. A
designer who needs these mirrors matched gives each unit two fingers,
which the generator draws with all centroids on the centre. Until commit
ab600bc no break was drawn beside a dummy, and the 1:1 mirrors of one
finger a unit were drawn ``DA|BD``, with the output one break further
from the reference (run W1).

5.3 Mirrors without dummies
---------------------------

With dummies = 0 the strip's ends take drains, which then need no
break. A 1:1 mirror is drawn ``AB`` with one finger a unit and ``ABBA``
with two, so the reference's drain lies at the strip's end, beyond the
gates' poly bar. The drain's met1 strap reaches the bar through an mcon,
and the bar's li1 is drawn out over that mcon. Until commit ab600bc the
li1 stopped at the last gate. The mcon's own li1 then lay 60 nm from the
bar, which broke li.3 and li.6 and left every gate of the mirror open,
so LVS reported port IN without its gates. The cargo test
``bare_strip_ties_end_drains_to_the_gates`` draws 1:1 mirrors of one and
two fingers a unit without dummies on all three device kinds, and
requires the bar's li1 to be one piece that holds every tie of a
reference drain. The edge cells of the table below pass drc, lvs, pex,
lef and rebuilt in run S4, and every mirror of the sweep without dummies
passes drc and lvs in run SW1 (section 11).

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Cell
     - Pattern
     - Edge that it signs off
   * - mirror_n_bare
     - ``ABBA``
     - the reference's drains at both ends
   * - mirror_lvt_bare
     - ``AB``
     - the reference's drain at the left end, the output's at the right
   * - mirror_p_bare
     - ``AB``
     - the same in pfet_01v8, in its nwell
   * - mirror_p_three_outputs
     - ``AB|CEEC|BA``
     - three outputs, with the reference's drains at both ends

5.4 Output currents
-------------------

The mirror bench draws 5 uA out of the diode IN of mirror_p_bias to
ground and holds OUT1 and OUT2 at V(IN) with voltage-controlled sources,
so each output sees the diode's own voltage. It prints each output's
error against 2 and 12 times the reference current, positive for an
output that carries more current than its ratio asks. The rows
mirror_out1_error and mirror_out2_error hold the mean minus and plus
three sigma of 40 fixed-seed mismatch samples within 15 % at each of the
eight corners.

The table below gives both rows at each corner from run S3 on the
extracted mirror_p_bias in one row. Run M1 gave the same figures. Sigma
is the standard deviation of the 40 samples, and the band runs from the
mean minus three sigma to the mean plus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 16 12 12 16

   * - Corner
     - OUT1 mean (%)
     - OUT1 sigma (%)
     - OUT1 band (%)
     - OUT2 mean (%)
     - OUT2 sigma (%)
     - OUT2 band (%)
   * - tt
     - -0.77
     - 2.76
     - -9.06 to +7.52
     - -0.57
     - 2.54
     - -8.18 to +7.04
   * - ss_hot
     - -0.64
     - 2.27
     - -7.44 to +6.17
     - -0.47
     - 2.08
     - -6.72 to +5.77
   * - ss_cold
     - -0.92
     - 3.33
     - -10.90 to +9.07
     - -0.68
     - 3.05
     - -9.83 to +8.48
   * - ff_cold
     - -0.92
     - 3.36
     - -11.00 to +9.15
     - -0.68
     - 3.08
     - -9.93 to +8.56
   * - ff_hot
     - -0.64
     - 2.29
     - -7.50 to +6.22
     - -0.48
     - 2.10
     - -6.77 to +5.81
   * - ff_hot_low
     - -0.64
     - 2.29
     - -7.50 to +6.22
     - -0.48
     - 2.10
     - -6.77 to +5.81
   * - ss_lowrc
     - -0.77
     - 2.75
     - -9.03 to +7.50
     - -0.57
     - 2.53
     - -8.15 to +7.01
   * - ff_highrc
     - -0.77
     - 2.77
     - -9.09 to +7.55
     - -0.57
     - 2.54
     - -8.21 to +7.06

Both rows hold at every corner. The widest band is that of OUT1 at
ff_cold, whose lower end of -11.00 % lies 4.00 % inside the limit. The
cold corners give the widest bands and the hot corners the narrowest.
At one temperature the process corner moves no band end by more than
0.10 %. Every voltage of the bench follows VDD, so the supply does not
enter the figures, and ff_hot and ff_hot_low give equal figures. Sample
k uses the same seed at every corner, so the means, all between -0.47 %
and -0.92 %, come from one draw of mismatch.

5.5 Two rows against one
------------------------

No row of the specification judges mirror_p_bias_two_rows, and the mirror
bench instantiates mirror_p_bias alone, so run S3 notes the two-row cell
as measured by no bench. Its output currents were measured on commit
5be09f2, where mirror_p_bias was drawn in two rows as
mirror_p_bias_two_rows is now. The table below gives the errors of OUT1
and OUT2 at each corner from run M2 on that extracted cell, in the form
of section 5.4.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 16 12 12 16

   * - Corner
     - OUT1 mean (%)
     - OUT1 sigma (%)
     - OUT1 band (%)
     - OUT2 mean (%)
     - OUT2 sigma (%)
     - OUT2 band (%)
   * - tt
     - -0.05
     - 2.00
     - -6.05 to +5.94
     - -0.17
     - 1.93
     - -5.97 to +5.63
   * - ss_hot
     - -0.05
     - 1.64
     - -4.96 to +4.87
     - -0.15
     - 1.59
     - -4.91 to +4.61
   * - ss_cold
     - -0.06
     - 2.41
     - -7.28 to +7.17
     - -0.20
     - 2.33
     - -7.19 to +6.79
   * - ff_cold
     - -0.06
     - 2.43
     - -7.35 to +7.24
     - -0.20
     - 2.35
     - -7.26 to +6.85
   * - ff_hot
     - -0.05
     - 1.65
     - -5.00 to +4.90
     - -0.15
     - 1.60
     - -4.94 to +4.65
   * - ff_hot_low
     - -0.05
     - 1.65
     - -5.00 to +4.90
     - -0.15
     - 1.60
     - -4.94 to +4.65
   * - ss_lowrc
     - -0.05
     - 1.99
     - -6.03 to +5.92
     - -0.17
     - 1.93
     - -5.95 to +5.61
   * - ff_highrc
     - -0.05
     - 2.01
     - -6.07 to +5.96
     - -0.17
     - 1.94
     - -6.00 to +5.65

The widest band of run M2 is that of OUT1 at ff_cold, whose lower end of
-7.35 % lies 7.65 % inside the limit. At one temperature the process
corner moves no band end by more than 0.07 %, and the means all lie
between -0.05 % and -0.20 %.

The narrower bands of run M2 do not come from the second row. Both
extracted netlists hold one instance of W = 4 um and L = 1 um for each
finger, so the kit's mismatch model sees the same devices in both, and
the reordered netlist gives the 40 fixed seeds a different draw. Runs M3
and M4 repeat ff_cold with 200 samples on both drawings, and run M4 with
40 samples gives -11.00 % again on the one-row cell, as runs M1 and S3
do. The table below gives the 200-sample figures.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 18 12 12 18

   * - Cell
     - Run
     - OUT1 sigma (%)
     - OUT1 band (%)
     - OUT2 sigma (%)
     - OUT2 band (%)
     - Worst end (%)
   * - one row
     - M4
     - 3.15
     - -9.95 to +8.94
     - 2.94
     - -9.25 to +8.36
     - -9.95
   * - two rows
     - M3
     - 3.33
     - -9.84 to +10.13
     - 2.68
     - -8.04 to +8.04
     - +10.13

At 200 samples the two cells differ in sigma by 0.18 points for OUT1 and
0.26 points for OUT2, about one standard error of the difference of two
such estimates (0.2 points). The worst end of either cell lies about
10 % from the ratio, so both cells keep about 5 % of margin to the
limit at 200 samples. The kit's mismatch model draws each finger apart and
holds no gradient across the die, so it shows neither what the second
row gains against a gradient in y nor what it loses to the longer
distance between fingers of one device.

5.6 Cascode form
----------------

A mirror with a cascode row is drawn in its cascode form (Lisma
architecture, section 7.5). The mirror row lies at the bottom, and one
cascode device sits over each mirror device in a second row inside the
same ring. The cascode row has its own device kind, of the mirror's
polarity, and its own W and L, and each cascode device has as many
fingers as the device under it. Every cascode gate is on one net, CG.
The reference is of the wide-swing kind: the mirror gates are on IN, and
IN is the drain of the reference's cascode, so the reference's mirror
device sits at the same drain voltage as every output's.

CG comes from a bias stack in the same cell. Its diode is of the
cascode's kind, with drain and gate on CG, over a device of the mirror's
kind whose gate is also on CG. The lower device works in triode and holds
the stack's middle node near the saturation voltage of a mirror device.
One current fed into CG from outside sets the stack: into CG from the
supply for an NMOS cell, out of CG to ground for a PMOS cell. cells.toml
gives the diode's finger count as stack_diode_fingers, in fingers of the
cascode's W and L, and the lower device's as stack_lower_fingers, in
fingers of the mirror's W and L.

The ports and inner nets are listed below in the port order, for a
mirror with outputs OUT1 to OUTn. A mirror with one output names them
OUT and MIDDLE.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Net
     - Kind
     - Connection
   * - IN
     - port
     - mirror gates and the reference cascode's drain
   * - OUT1 to OUTn
     - port
     - drain of each output's cascode
   * - MIDDLE1 to MIDDLEn
     - port
     - each output's middle node, the mirror device's drain and its
       cascode's source
   * - CG
     - port
     - every cascode gate, the stack's diode and the stack's lower gate
   * - VSS or VDD
     - port
     - sources and bodies, the rail of the mirror's polarity
   * - REFERENCE_MIDDLE
     - inner net
     - the reference's middle node
   * - STACK_MIDDLE
     - inner net
     - the stack's middle node

Every cascode device has a source and a drain of its own, so no two of
them may share diffusion (design review, row R18). Each run of one device
in the mirror's pattern is therefore drawn as an island of its own in
both rows, with a break at every change of device, dummies included.
Both rows share one gate pitch, the least terminal width plus the longer
of the two gate lengths, and the row with the shorter gates draws wider
terminal regions. Each island is centred on its run's place, so every
contact of a cascode island lies over a contact of the mirror island
under it. The mirror row starts each island on a source and the cascode
row on a drain, so a cascode source lies over every mirror drain, and one
met1 strap joins the two. The mirror sources run down to the ring, and
the cascode drains run up to their tracks. The stack takes the last
place at the right end, beyond the dummies, and each of its two islands
keeps its own row's least pitch, because a met2 plate and not a strap
joins them.

At the shared pitch, the row with the shorter gates has terminal regions
wider than the least by the difference of the lengths. Where the cascode
row is the shorter one, those regions would sit on the middle nodes and
the outputs, the fold nodes and OUT of the folded amplifier, whose
junction capacitance loads them. For mirror_n_cascode at the sizes of
sizing attempt F9, with 4 um mirror gates under 1 um cascodes, the regions
would be 3.29 um wide, and M3C's drain on OUT would carry 378 um2 of
diffusion against 34.8 um2 in split islands. Where twice the pitch leaves
room for three least terminals, two cascode gates and the diffusion
spacing, the cascode row is therefore split: one island of two fingers is
centred on each mirror drain with its source over the drain, and one
island of one finger stands against the drain at the end of an odd run.
Every cascode region is then one least terminal wide. A split row moves
the single finger at an odd run's end by half the difference of the
lengths towards its drain. The dummies of a split cascode row keep the
least terminal width and stand centred over the mirror's dummies.

The table below gives the vertical plan of the cascode form from the
bottom.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Place
   * - Mirror dummy bar
     - 0.30 um below the mirror row's diffusion
   * - Mirror row
     - W high
   * - Mirror gate bars
     - 0.35 um above the mirror row, one bar on IN over the mirror's
       gates and one on CG over the stack's lower gates
   * - Middle tracks
     - from 0.40 um above the gate bars, one met2 track for each mirror
       device's middle node on a pitch of 0.60 um
   * - Cascode gate bar
     - 0.40 um above the last middle track, on CG over every cascode gate
       and the stack's diode
   * - Cascode row
     - 0.35 um above its gate bar, cascode W high
   * - Cascode dummy bar
     - 0.30 um above the cascode row
   * - Drain tracks
     - from 0.40 um above the cascode row, one met2 track for IN, each
       output and CG

The mirror gate bar on IN is drawn out in li1 to a met1 riser 0.40 um
left of the diffusion, which climbs to the IN track. The stack's lower
gate bar and the cascode gate bar are drawn out to a second riser 0.40 um
right of the diffusion, which climbs to the CG track. The stack's lower
drains reach the lowest middle track and its diode's sources the highest
one, and a met2 plate joins the two over the stack's place. The dummies
of each row are tied to their island's outer contact, below the mirror
row and above the cascode row.

The tiler checks both rows as they are drawn. For every source or drain
region it takes the gates on either side, asks which net each gate's
device puts on that region, and refuses the row with an error that names
pattern when a region would carry two nets. A cascode row drawn like a
mirror row, for example ``ABBA`` in one island, joins two middle nodes or
two drains there, and the check refuses it.

The netlist writes the mirror devices M1 to Mn, then MSTACK, the cascodes
M1C to MnC and MSTACKC, and then the dummies of the mirror row (MDUMMY1
and on) and of the cascode row (MDUMMYC1 and on), each wholly on the
rail. The generator reports the centroid offsets and errors of the
mirror row as ``centroid_offset_nm.A`` and on, and those of the cascode
row as ``cascode_centroid_offset_nm.A`` and on, both without the stack,
together with the shared pitch as ``finger_pitch_nm`` and the distance of
the rows as ``row_pitch_nm``.

A cascode mirror with rows of 2 or more is drawn in that many row pairs
(design review, row R21). Each pair is the drawing above with an equal
share of every mirror device's fingers, so the pairs repeat one row
pattern and every device's centroid in y lies on the centre of the pairs.
The stack stays whole in the bottom pair, at its right end, because its
counts need not divide by the number of pairs. The pairs are stacked in
one orientation, and between two pairs a tap strap crosses the ring's
inside with a met1 rail on it. The rail takes the mirror sources of the
pair above and the cascode dummies of the pair below, and mcons join it
to the strap's li1, which runs into the ring's sides. Each row therefore
lies between two taps one pair apart, and the latch-up check of section 1
refuses only a single row that is itself too wide, naming w or
cascode_w. Met1 columns beside the rows join each net's tracks over the
pairs, IN and CG on their risers, the middle nodes left of the IN riser
and the outputs right of the CG riser. The rail stops 0.20 um short of
the risers, and the strap's li1 carries it under the columns. The pins
lie on the bottom pair's tracks, the port list and its order are those
of one pair, and no met3 is drawn. The generator also reports each
device's offset across the pairs as ``centroid_offset_nm.A.y`` and
``cascode_centroid_offset_nm.A.y``, the distance of the pairs as
``pair_pitch_nm`` and the number of straps as ``straps``.

The table below gives the figures of the drawing in row pairs, with the
run that made each. mirror_n_cascode_two_pairs holds the sizes that
mirror_n_cascode had at sizing attempt F13 in one pair, in two pairs, with
the reference at 8 units so that every count is even.

.. list-table::
   :header-rows: 1
   :widths: 46 34 20

   * - Figure
     - Value
     - Run
   * - mirror_n_cascode_two_pairs, size
     - 174.48 x 47.10 um
     - B6, S8
   * - mirror_n_cascode_two_pairs, area
     - 8218.0 um2
     - S8
   * - mirror_n_cascode_two_pairs, wiring
     - 520.8 fF
     - S8
   * - mirror_n_cascode_two_pairs, sign-off
     - drc, lvs, pex, lef and rebuilt passed
     - S8
   * - pitch of the pairs, of the rows in a pair, of the fingers
     - 23.22, 13.66 and 4.29 um
     - B6
   * - straps, two pairs and four pairs
     - 1 and 3
     - B6, B7
   * - centroid offsets of A, B and C in x and y, both rows
     - 0 nm
     - B6
   * - the same cell in four pairs, size
     - 112.18 x 93.54 um
     - B7
   * - mirror_n_cascode at sizing attempt F13 in one pair, size
     - 295.15 x 23.88 um
     - S7
   * - cascode sweep in two and four pairs, drc and lvs passed
     - 216 of 216
     - SW4

Two pairs make the cell 59 % as long as mirror_n_cascode was in one pair
in run S7, and 1.97 times as tall. It is not half as long, because the
stack's place of 31.25 um, set by its 24 diode fingers, stays whole in the
bottom pair, and the columns add 3.0 um. In four pairs the cell's cascode
rows are split islands of odd runs, so A's and B's cascodes lie 1500 and
500 nm off the centre in x, half the difference of the lengths at an odd
run's end (run B7). Every cell of commit 34a1905 in one pair is
byte-identical in GDS, SPICE and LEF after the change (run B6).

The parameters below are refused with an error that names them. A
cascode key other than cascode_device in a mirror without cascode_device
is refused by its name, and so is every cascode key in a pair, a switch
or a MIM array.

.. list-table::
   :header-rows: 1
   :widths: 42 22 36

   * - Case
     - Parameter
     - Reason
   * - a cascode kind of the other polarity, or an unknown kind
     - cascode_device
     - both rows need one polarity of a kit device
   * - cascode W or L missing, under the kit's least size or off the grid
     - cascode_w, cascode_l
     - the cascode row is drawn as a strip of its own kind
   * - lengths that differ by an odd multiple of 5 nm
     - cascode_l
     - half the difference of the terminal widths must lie on the grid
   * - a stack count of 0 or missing
     - stack_lower_fingers, stack_diode_fingers
     - the stack needs both devices
   * - rows of 0, or a count of row pairs that does not divide every
       device's fingers
     - rows
     - every pair draws an equal share of each device

The cargo tests of ``tests/cascode.rs`` hold the region check on shared
cascode rows, the netlist with every device, net and dummy, the PMOS
form's ports and rail, the shared pitch with one joining strap over every
mirror drain, the split cascode row with its least terminals, the pins of
the middle nodes and the drains on their tracks, and each refusal above.
In two and four row pairs they hold the equal shares, the refusal of an
uneven split, the region check, the straps between pairs with every
diffusion within the latch-up distance of a tap, the refusal of a single
row too wide, the centroids in y and the ports and pins. Over the 432
cases of the cascode sweep (section 10) they require each cascode's
centroid to lie within 5 nm of its device's, or within half the
difference of the lengths in a split row. They also list the cases whose
outputs lie more than one pitch from the reference's centroid, at every
dummy count and stack. In one pair these are 48 of the 216 cases: 1:1
and 1:1:1:1 with one finger a unit in all three sizes of the sweep, and
1:1:1:1 with three fingers a unit in the two sizes whose cascode rows are
not split. Their outputs lie 667 to 4700 nm from the reference. A single
finger is an island of its own, so single fingers of equal units cannot
interleave, and four equal units of an odd finger count cannot all share
one centre. The 216 cases in two and four pairs add 72, 1:1 and 1:1:1:1
with one finger a unit in each pair, whose pairs repeat the row of the
one-pair misses. All 120 stand on the pending list as
miss:cascode_pattern_sweep:odd_equal_units.

5.7 Output currents and resistance of the cascode form
------------------------------------------------------

Each cascode mirror has a bench of its own, benches/mirror_n_cascode.sp
and benches/mirror_p_cascode.sp, which feeds the cell with the currents
that it has in the folded amplifier. The NMOS bench feeds 4 uA into IN and
5 uA into CG from the supply, the feeds of sizing attempt F14, and starts
the operating point from 0.55 V on IN and 0.6 V on CG, because the
extracted cell in two row pairs failed gmin and source stepping at tt and
ff_cold and the transient fallback left its outputs 2 to 7 % off. The
PMOS bench draws 3 uA out of IN and
5 uA out of CG to ground. Each output is held by a voltage source through
a 0 V sense source. Each bench prints the output's current error against
its ratio times the reference with the output held at V(IN), and its
output resistance in two ways: from the DC slope between the output at
0.30 V and at 0.45 V, the ends of the folded amplifier's output swing,
and as the inverse of the current's magnitude in an AC run at 10 Hz with
the output at 0.375 V. No row of the specification reads the benches, so
``signoff run`` leaves them out, and ``make hand`` runs them with
``signoff sim`` on the extracted cells.
checks/output_resistance.py then requires the two resistances of every
output to agree within 10 %, which is the second simulation of the
output resistance that Lisma architecture, section 9.3, asks for.

The table below gives the figures of run H6, with mirror_n_cascode at
8:20:20 in two row pairs. The errors are those of one
cell without mismatch, so they show only the systematic part, which the
wide-swing reference removes: each output sees its reference's own drain
voltage.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 14 14 14 14

   * - Cell
     - Corner
     - Output
     - Error (%)
     - DC slope (Mohm)
     - AC (Mohm)
     - AC over DC (%)
   * - mirror_n_cascode
     - tt
     - OUT1, OUT2
     - 0.000
     - 14.36
     - 14.66
     - 2.10
   * - mirror_n_cascode
     - ss_hot
     - OUT1, OUT2
     - 0.005
     - 10.38
     - 10.66
     - 2.76
   * - mirror_n_cascode
     - ff_cold
     - OUT1, OUT2
     - 0.000
     - 16.21
     - 16.41
     - 1.20
   * - mirror_p_cascode
     - tt
     - OUT
     - 0.000
     - 4407.6
     - 4413.3
     - 0.13
   * - mirror_p_cascode
     - ss_hot
     - OUT
     - -0.001
     - 4016.3
     - 4025.7
     - 0.23
   * - mirror_p_cascode
     - ff_cold
     - OUT
     - 0.000
     - 4400.5
     - 4404.0
     - 0.08

Both outputs of mirror_n_cascode give the same figures at each corner.
The NMOS output resistance is the lower one by more than two orders, so
it sets the folded amplifier's output resistance. The slope and the AC
run agree within 2.8 %, with the AC figure above the slope at every
corner. Run H5 had given 13.22, 9.53 and 15.11 Mohm by the slope on the
7:24:24 cell of sizing attempt F13 in one row pair, fed 3 uA into IN and
into CG. Run H4 had given 17.02, 12.75 and 18.66 Mohm by the slope on the
1:3:3 cell of sizing attempt F9, whose sinks carried 9 uA against the
10.3 uA of attempt F13.

6. Differential pair
====================

6.1 Design
----------

A pair is drawn in rows of cross-coupled fingers, ABBA over BAAB.
Every row holds the same share of each side, and every second row swaps
A and B. The generator refuses a pattern whose centroids lie more than
one grid step from the array centre in x or in y. Both drains and the
common source have their own met2 track in each row, and met1 columns
beside the array join the rows. A PMOS pair sits in an nwell with an N+
ring on its common source S, so it has no body effect. An NMOS pair has a
P+ ring on VSS. Dummies close both ends of every row and are tied to S.

6.2 Row drawings
----------------

A row is drawn in one of two ways, chosen from the count of fingers a
side in the row and the number of rows. The table below gives both.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Drawing
     - Example row
     - Used for
   * - pairs
     - ``DAABBBBAAD``
     - an even count a side in a row. Every run is even and ends on a
       source shared with its neighbour or with a dummy.
   * - singles
     - ``D|ABBA|D``
     - any other count that has a drawing. The end fingers put their
       drains at the island's ends, the sources are shared at the middle
       joints, and a diffusion break separates the island from each
       dummy.

Over an even number of rows the swapped rows bring both centroids onto
the centre whatever one row holds, so the pairs drawing serves an even
count a side and the singles drawing an odd one. An odd number of rows
leaves one row unswapped, which must then be common-centroid on its own.
That takes a mirrored row, the pairs drawing for a multiple of four a
side and the singles drawing for any other even count. The cases below
are refused with an error that names fingers.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Reason
   * - fingers a side that do not split evenly over the rows
     - every row holds the same share of each side
   * - an odd count a side in each row of an odd number of rows
     - such a row cannot be mirrored, so it has no common centroid

A pattern given in cells.toml is drawn as it is, diffusion breaks
included, and held to the same centroid limit. In the singles drawing
the two sides differ in drain junction. In ``D|ABBA|D`` A owns two drain
regions at the island's ends, and B one that its two fingers share, so
the netlist gives D1 twice the drain area and perimeter of D2. The
sources and the gates are the same on both sides.

diffpair_p_two_fingers is the pair of 2 fingers a side in one row,
pfet_01v8 at W = 5.95 um and L = 1 um, drawn ``D|ABBA|D``. The generator
reports 0 nm of centroid error for both sides in x and in y (run B5).

6.3 Sweep
---------

The cargo test ``pair_sweep`` in ``tests/diffpair.rs`` draws 144 pairs
with the default pattern. They are 1 to 8 fingers a side in 1, 2 and 4
rows, with 1 and 2 dummies, on nfet_01v8 at 1/0.5 um, nfet_01v8_lvt at
0.42/0.15 um and pfet_01v8 at 2/1 um a finger. The test requires every
accepted pair to hold both centroids within one grid step in x and in
y, to end every run on a source or at its island's end, and to give each
side its whole finger count in the netlist. It requires every refused
pair to name fingers, and the refused counts to be the listed ones. Run
P1 accepted 60 pairs and refused 84. The table below gives the counts
a side that each number of rows refuses.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Rows
     - Refused fingers a side
     - Reason
   * - 1
     - 1, 3, 5, 7
     - an odd count in one row
   * - 2
     - 1, 3, 5, 7
     - the count does not split evenly over 2 rows
   * - 4
     - 1, 2, 3, 5, 6, 7
     - the count does not split evenly over 4 rows

Of these, 2 and 6 a side in 4 rows have a common-centroid drawing with
rows of unequal shares, such as one finger a row in the order A, B, B, A
from the bottom. The primitive does not draw rows of unequal shares, so
these counts are refused although a drawing exists.

6.4 Tap straps between rows
---------------------------

The ring's bottom and top sides are a pair's only taps unless a strap is
drawn. In three or more rows the inner rows lie farther from both sides,
and in two rows of wide fingers the rows' inner edges do. Wherever a row
would lie 14.5 um or more from its nearer tap, the generator draws a
strap of tap, licon and li1 across the ring between two rows. The strap
runs into the ring's left and right sides and so carries the ring's net,
VSS for an NMOS pair and the common source S for a PMOS pair, whose nwell
and N+ ring sit on S. It carries no met1, so the drain and source straps
and the met1 side columns cross it. The gap that holds a strap grows from
0.25 um to 1.41 um, which is the strap's 0.41 um of tap with 0.5 um of
clearance to the rows on either side, as the ring keeps from the
devices. No other gap changes.

The straps are placed in pairs mirrored about the middle gap, so that the
rows stay symmetric about the array centre and both centroids stay on
it. Working in from the bottom, each strap lies as high as the rows
under it allow, and the cargo tests require that no mirrored pair of
straps can be left out. The table below gives the straps of a pair in 2,
3 and 4 rows by finger width, the same for nfet_01v8 and pfet_01v8
(run P2). A pair in one row draws none.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 46

   * - Rows
     - Finger width (um)
     - Straps
     - Gaps that hold them
   * - 2
     - up to 11.405
     - 0
     - none
   * - 2
     - 11.41 to 24.125
     - 1
     - the one gap
   * - 3
     - up to 5.295
     - 0
     - none
   * - 3
     - 5.30 to 24.125
     - 2
     - both gaps
   * - 4
     - up to 3.64
     - 0
     - none
   * - 4
     - 3.645 to 11.405
     - 1
     - the middle gap
   * - 4
     - 11.41 to 24.125
     - 3
     - every gap

A finger of 24.13 um is refused in any number of rows, because that row
lies too far from the taps on both sides of it. The pairs of section
6.3 draw no strap, and the generator writes every cell of section 3 that
it drew before the straps byte for byte as it did then, in GDS, SPICE and
LEF.

diffpair_p_four_rows holds 8 fingers a side of 8 um at L = 1 um in four
rows, ``DAABBD`` over ``DBBAAD``, twice. One strap between the second
and third rows from the bottom brings the inner rows within the
distance, which the ring alone would leave them past. The generator
reports 0 nm of centroid error for both sides in x and in y and a row
pitch of 12.12 um (run B8). The cell is 12.90 x 51.57 um, of which the
strap's gap adds 1.16 um of height, and it passed every check of run S9.

The sweep of section 10 adds 12 wide pairs to the pair family, nfet_01v8
at L = 0.5 um and pfet_01v8 at L = 1 um, of 6, 8 and 10 um fingers, 8
fingers a side and 1 dummy, in 2 and 4 rows. Every case in 4 rows draws
one strap and every case in 2 rows none (run P2). Run SW5 built the 72
accepted pairs of the family and passed all 72 in drc and in lvs.

7. Switch
=========

7.1 Design
----------

The switch is one NMOS strip of an even number of fingers, so that both
ends of the run are sources, with one dummy at each end tied to S. The
device kind is nfet_01v8_lvt unless cells.toml names nfet_01v8, and
pfet_01v8 is refused. Every active gate falls to a poly bar below the
strip, and mcons along its li1 bar reach a met1 gate bar, which carries
the pin G. Drain and source run on two met2 tracks 2 um wide above the
strip, S nearer and D beyond. Each contact's met1 strap carries six via1
cuts onto its own track, and a drain strap crosses the S track on met1.
A P+ ring on VSS closes the cell. The port order is D, G, S, VSS.

The boost converter's low-side switch, switch_boost, is 26 fingers of
5 um at L = 0.15 um in nfet_01v8_lvt, 130 um in all. Its width is set by
the on-resistance row of section 7.2. The Miller amplifier's second-stage
driver M6, switch_m6, is 6 fingers of 4 um at L = 0.5 um in nfet_01v8,
24 um in all. It was drawn at L = 1 um until commit 8219cca.

7.2 On-resistance
-----------------

The ron bench holds the gate at {vdd}, the drain at 50 mV and the source
and body at ground, and prints VDS over the drain current. The stretch
row switch_ron asks for at most 10 ohm at tt with the wiring included,
so switch_boost is extracted with wire resistance.

The table below gives the on-resistance of switch_boost at tt.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value (ohm)
     - Run
   * - ron_ohm of the extracted cell, with wire resistance
     - 8.62
     - S2, tt
   * - Channel alone, VDS over the kit model's drain current
     - 5.73
     - H2, tt, 27 C
   * - Drain and source licon columns at 185 ohm a cut
     - 1.96
     - H2, 185 ohm a licon, each terminal's cuts in parallel
   * - Hand sum, within 20 % of the bench (error +12.1 %)
     - 7.69
     - H2

The cell meets switch_ron 14 % under the row, and also under the 9 ohm
that the design aims for. Of the 2.89 ohm that the wiring adds to the
channel, the licons on the drain and source diffusion give the larger
part, because each 5 um finger holds a column of 14 cuts at 185 ohm
each. The other 0.93 ohm comes from the met1 straps, mcon, via1 and the
met2 tracks, which the hand check leaves out, and this is why the bench
reads over the hand sum. At the former 75 um the same remainder was
1.08 ohm.

The sizing attempts below were made in the working tree at commit
6876e40 with only the switch_boost entry of cells.toml changed. Each
was built with ``make cells``, extracted with ``signoff extract
signoff/primitives.toml switch_boost`` and simulated with ``signoff sim
signoff/primitives.toml ron --corner tt`` and ``signoff sim
signoff/primitives.toml gate_cap --corner tt``. The channel alone comes
from the channel resistance function of checks/ron_hand.py at tt and
27 C. The first row is the former cell, and attempt A2 is the cell as
built.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 12 12 12 22

   * - Attempt
     - Fingers and W (um)
     - ron (ohm)
     - Channel (ohm)
     - Cg (fF)
     - Qg (fC)
     - Size (um)
   * - former
     - 30 of 2.5, 75 in all
     - 14.65
     - 10.16
     - 118.9
     - 186.3
     - 16.44 x 10.45
   * - A1
     - 52 of 2.5, 130 in all
     - 8.63
     - 5.86
     - 206.0
     - 322.6
     - 26.12 x 10.45
   * - A2
     - 26 of 5.0, 130 in all
     - 8.62
     - 5.73
     - 202.5
     - 315.2
     - 14.68 x 12.95
   * - A3
     - 24 of 5.0, 120 in all
     - 9.31
     - 6.20
     - 187.0
     - 291.0
     - 13.80 x 12.95
   * - A4
     - 32 of 4.0, 128 in all
     - 8.77
     - 5.85
     - 200.2
     - 312.2
     - 17.32 x 11.95

Width alone meets the row, so the generator was not changed. At 130 um
the fingers of 2.5 um and of 5 um read within 0.02 ohm of each other,
and the 5 um fingers were kept, because they give a cell of 190 um2 in
place of 273 um2. Attempt A3, two fingers fewer, reads over 9 ohm, so
26 is the least even count of 5 um fingers that reaches 9 ohm. A second
licon column on each terminal would halve the resistance of the contacts,
but it widens each terminal from 0.29 um to 0.63 um and so more than
doubles the drain junction area. It was not drawn, because width alone
meets the row. Over all five sizes the product of ron and Qg lies
between 2.71 and 2.78 ohm pC, so the width moves the switch along one
line of gate charge against on-resistance, and 2.72 ohm pC is the
figure of the cell as built.

7.3 Gate capacitance
--------------------

The gate_cap bench holds the drain, source and body of switch_boost at
0 V. An AC run at 1 MHz with the gate at {vdd} gives the gate
capacitance as the gate current's imaginary part over 2 pi f. A ramp of
the gate from 0 V to {vdd} in 1 us then gives the gate charge as the
integral of the gate current. Run G1 makes both analyses in one ngspice
run on the extracted netlist with wire resistance and capacitance.
``signoff run`` accepts the bench and notes it as not run, because no
row of the specification uses its figures, so these figures are not
signed off.

The hand figure is Cox times W times L plus the overlap capacitance of
both sides, from the kit's nfet_01v8_lvt model at tt for a finger of
5 um by 0.15 um. A width of 5 um lies on the edge between the bins
nlowvt_model.16 and nlowvt_model.24 of the continuous models, which hold
the same values of the parameters listed below. The oxide ratio that
divides cgso and cgdo is 1 at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Value
     - Use
   * - epsrox
     - 3.9
     - relative permittivity of the gate oxide
   * - toxe
     - 4.148 nm
     - Cox = epsrox x 8.854 pF/m over toxe = 8.325 fF/um2
   * - cgso, cgdo
     - 2.393e-10 F/m each
     - overlap of 0.2393 fF/um on each side of every finger
   * - dlc, dwc
     - 12.1 nm, 26 nm
     - not in the hand figure, named below

The table below compares the simulated gate capacitance with the hand
figure at VGS = 1.8 V and gives the gate charge.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Run
   * - Gate capacitance at VGS = 1.8 V, simulated
     - 202.5 fF
     - G1, tt, 27 C
   * - Cox x W x L, with W = 130 um and L = 0.15 um
     - 162.3 fF
     - hand
   * - Overlap, (cgso + cgdo) x W
     - 62.2 fF
     - hand
   * - Hand sum (simulation -9.8 %)
     - 224.5 fF
     - hand
   * - Gate charge from 0 V to 1.8 V, simulated
     - 315.2 fC
     - G1, tt, 27 C

The simulation reads 9.8 % under the hand figure. BSIM4 takes the
channel charge over L - 2 dlc and W - 2 dwc of each finger, which gives
134.7 fF in place of 162.3 fF, and its charge model (capmod = 2) sets
the inversion charge below the oxide surface, which lowers it further.
Against these, the extracted netlist adds 8.6 fF of gate wiring to D, S
and VSS, and the model adds its fringe (cf) and bias-dependent overlap
(cgsl, cgdl) terms. A simulated figure of twice or half the true one
would read +80 % or -55 % against the hand sum, so the comparison
catches a factor of 2. In a scratch copy of the G1 deck, the gate
current at 1.78 V, near the top of the ramp, gave 202.4 fF, and a step
limit of 0.5 ns in place of 2 ns moved the gate charge by less than
0.01 %.

The gate charge of 315.2 fC is 175 fF on average over the 1.8 V swing.
The average lies under the capacitance at 1.8 V, because below the
threshold no channel has formed and only the overlap and depletion
charge follow the gate.

8. MIM unit array
=================

8.1 Design
----------

The array holds cap_mim_m3_1 units of one size on a fixed pitch. The
active units fill rows x columns. With dummies = 1 one ring of dummy
units surrounds them, and with dummies = 0 the array holds the active
units alone. cap_2x2 has its ring. cap_miller's ring of dummies was left
out because Cc is one group whose absolute value sets the margin, so the
ring bought no matching (Lisma architecture, section 7.4). Every bottom
plate lies on one met3 sheet, the net BOT, so rows sit 0.84 um apart
(capm.2a). Each group is one top-plate net named after the group. The
placement pairs every position with its reflection through the array
centre and hands out the pairs nearest the centre first, so each group's
centroid lies on the centre. A group with an odd count takes the centre
position, which needs both rows and columns odd. At most two groups can
be drawn, because their tracks must not cross on met4.

Each active unit's top plate is reached through via3 under a met4 patch
that stays 1 um inside the capm. A gap of 1.7 um between columns holds
two met4 tracks. Group A's units reach left to an A track, and these rise
to a bus above the array. Group B's units reach right to a B track, and
these fall to a bus below it. Each bus drops through via3, a met3 pad and
via2 to its met2 pin. A dummy's patch reaches past its outer edge to
via3 on the sheet, so both of its plates lie on BOT, and LVS drops it as
a shorted device. Four straight P+ tap straps on VSS surround the array,
with their li1 and met1 joined at the corners. The port order is the
groups in the order given, then BOT and VSS.

8.2 Capacitance
---------------

The generator reports each group's capacitance as the sum over its units
of 2.00 fF/um2 times the area and 0.19 fF/um times the perimeter, the
kit's typical cap_mim_m3_1 coefficients. The table below compares these
figures with an AC run of each extracted cell. The AC run drives the
group's net with 1 V at 1 MHz and holds every other port at AC ground, so
the simulated figure also holds the wiring to BOT, to VSS and to the
other group.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 22 20

   * - Cell and group
     - Unit (fF)
     - Reported, B4 (fF)
     - Extracted, H3 (fF)
     - Error
   * - cap_miller TOP
     - 167.0
     - 1503.1
     - 1558.4
     - +3.7 %
   * - cap_2x2 A
     - 53.8
     - 107.6
     - 116.7
     - +8.5 %
   * - cap_2x2 B
     - 53.8
     - 107.6
     - 117.0
     - +8.7 %

The hand check holds the extracted figure within 10 % of the reported
one. Runs B2 and H2 gave the same figures for cap_2x2. In run H2
cap_miller, then drawn in its ring of dummies, extracted 1569.0 fF,
4.4 % over its report, and without the ring the AC run reads 10.6 fF
less (run H3). The first drawing, commit 43522be, put each active patch
out to the capm edge, and cap_2x2 then extracted 120.5 and 121.1 fF,
12.0 % and 12.5 % over its report, with 2.0 fF between A and B. Magic
extracts fringe from the edge of a met4 patch to the met3 sheet beyond
the capm. In a scratch copy of the same commit, patches drawn 0.5, 1.0
and 1.5 um inside the capm gave errors of 10.4 %, 8.7 % and 7.5 % on
cap_2x2 and 5.1 %, 4.4 % and 3.7 % on cap_miller in its ring of
dummies. The inset of 1 um was kept, and it also lowered the coupling
between A and B to 0.67 fF. A unit under 2.33 um keeps a smaller inset,
so that one via3 still fits under its patch.

9. Hand checks
==============

Three kinds of figure that ``signoff`` does not simulate again are held
against hand calculations or a second simulation in ``make hand``, which
CI runs after the sign-off. The table below gives their tolerances and
the cells that they judge.

.. list-table::
   :header-rows: 1
   :widths: 26 30 14 30

   * - Check
     - Compares
     - Tolerance
     - Cells
   * - checks/cap_hand.py
     - reported group capacitance with the AC run of the extracted cell
     - 10 %
     - cap_miller, cap_2x2
   * - checks/ron_hand.py
     - the switch_ron figure of the last primitives sign-off with
       channel plus contacts
     - 20 %
     - switch_boost
   * - checks/output_resistance.py
     - each output's resistance from the DC slope with the one from the
       AC run (section 5.7)
     - 10 %
     - mirror_n_cascode, mirror_p_cascode

Each check fails on a missing or garbled input, and their tests include a
case just past each tolerance, in both orders for the output resistance. The AC run of cap_hand.py was compared
once with the area and perimeter formula on one 10 um unit, where it
gave 206.0 fF against 207.6 fF from the formula.

10. Sweep of the generators
===========================

``make sweep`` is a study outside CI. It builds every case of the three
cargo sweeps that the generators accept, the 720 mirrors of section 5.2
with the 8 wide mirrors of section 5.1, the 60 accepted pairs of section
6.3 with the 12 wide pairs of section 6.4 and the 432 cascode mirrors of
section 5.6, with examples/sweep.rs, which reads the same case lists as
the tests. It then runs ``signoff run --only drc,lvs`` on all of them in
one configuration, written into build/sweep. The cascode sweep draws
three pairs of rows: nfet_01v8 at 1/1 um under nfet_01v8_lvt at 1/0.5 um,
pfet_01v8 at 2/0.5 um under pfet_01v8 at 1/1 um, and nfet_01v8_lvt at
0.42/0.15 um in both rows. Each takes the ratios 1:1, 1:2, 1:2:2 and
1:1:1:1, 1 to 3 fingers a unit, 0 to 2 dummies, and stacks of 1 lower
finger under 1 diode finger and of 2 under 5, in one row pair and, where
every count divides, in two and four. The table below gives the counts of
run SW7, the whole sweep of all three families in one run.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 18 18

   * - Sweep
     - Cases
     - Built
     - Refused
     - drc passed
     - lvs passed
   * - mirror
     - 728
     - 728
     - 0
     - 728
     - 728
   * - pair
     - 156
     - 72
     - 84
     - 72
     - 72
   * - cascode
     - 432
     - 432
     - 0
     - 432
     - 432

Every parameter set of the three sweeps therefore either passes drc and
lvs or is refused with an error that names fingers. Run SW7 took 1379 s
of drc and 234 s of lvs on four cores, for 1232 cells. The families had
passed alone before it, the cascode mirrors in run SW4, the pairs in run
SW5 and the mirrors in run SW6, and the 996 cells of the sweep without
row pairs, wide pairs and wide mirrors in run SW3 (498 s of drc and
144 s of lvs on four cores). Runs SW1 and SW2 passed the earlier cases
on the commits that they name.

11. Open items
==============

The primitives configuration holds no row on the pending list, and run
S12 ended in SIGNOFF PASS. The items below are known weaknesses that no
row or check of this configuration catches.

The mirror ratio check passes an output whose gate sits on its own drain,
because it holds every output at V(IN). That case is an expected failure
in the check's tests. The mirror bench holds the outputs at V(IN) in the
same way, so it cannot see that fault either, and its rows never see the
output voltages that M5 and M7 have in the Miller amplifier.

The automatic pattern leaves the outputs of a 1:1:1 mirror with one
finger a unit more than one finger pitch from the reference. These are
the nine listed misses of section 5.2, which stand on the pending list
as the row miss:mirror_pattern_sweep:one_finger_equal_units.

The cascode form leaves the outputs of 48 of the 216 one-pair cases of
its sweep, and of 72 of the 216 cases in row pairs, more than one finger
pitch from the reference (section 5.6). All 120 stand on the pending
list as miss:cascode_pattern_sweep:odd_equal_units. The
automatic pattern of the plain mirror orders the runs, and no pattern of
the cascode form's own weighs the break that every run boundary costs.

The cascode benches run without mismatch, and no row judges the cascode
mirrors' output currents, so their mismatch band is not measured.

mirror_n_cascode is drawn in two row pairs, 157.32 um long, with the
stack of NCG whole in the bottom pair (section 5.6). Its middle nodes,
which are the fold nodes X1 and X2 of the folded amplifier, and its
outputs run the length of each pair on met2 tracks. No run of this
configuration reads the wiring of these nets one by one. The folded
amplifier's datasheet reads them in the block with the wiring reader.

The latch-up check measures each row against the ring's bottom and top
sides and the straps only. The ring's left and right sides can only
bring a tap nearer, so the check passes no row that lies too far, but it
refuses a short, tall row that those sides would bring within the
distance.

The pair refuses 2 and 6 fingers a side in 4 rows, although rows of
unequal shares would draw them common-centroid (section 6.3).

No bench measures the four mirrors without dummies, so run S4 passes
their drc, lvs, pex, lef and rebuilt items but measures none of their
output currents. Their strips have no dummy at either end, so the end
fingers see other surroundings than the inner ones, which the kit's
models do not simulate.

The sweep of section 10 signs off the generators in drc and lvs only,
and only at the sizes of its three device kinds. Its cells pass no pex,
lef or bench.

The mirror rows judge the band of 40 fixed seeds, and that band moves
with the draw. At ff_cold mirror_p_bias gives -11.00 % with 40 samples
in run S3 and -9.95 % with 200 in run M4, while the two-row drawing gave
-7.35 % with 40 samples in run M2 and +10.13 % with 200 in run M3
(section 5.5). A 40-sample figure can thus lie on either side of the
spread that 200 samples find.

No bench measures mirror_p_two_rows_wide, so its output currents are
not measured. Run S11 extracts 73.7 fF of wiring on it, with the strap
under its drain tracks, and no run compares that with the same cell
without a strap.

No bench measures mirror_p_bias_two_rows, so run S3 passes its drc,
lvs, pex, lef and rebuilt items but measures none of its output
currents. Those figures come from runs M2 and M3 on commit 5be09f2,
whose two-row cell had the size, area and wiring that run S3 gives
mirror_p_bias_two_rows.

12. Steps of make hand
======================

``make hand`` runs after ``make signoff``, because its first check reads
the switch_ron figure of the last primitives sign-off. Its steps run in
the order of the table below, and the first step that fails stops the
target.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Step
     - Command
     - Reads
   * - 1
     - checks/ron_hand.py (section 7.2)
     - build/signoff/primitives/report.json and
       build/spice/switch_boost.spice
   * - 2
     - ``signoff sim signoff/primitives.toml mirror_n_cascode
       mirror_p_cascode --corner tt,ss_hot,ff_cold --out
       build/hand/output_resistance``
     - the extracted cascode mirrors, with the benches of section 5.7
   * - 3
     - checks/output_resistance.py (section 5.7)
     - the run logs that step 2 leaves in build/hand/output_resistance
   * - 4
     - ``signoff extract signoff/primitives.toml cap_miller cap_2x2``,
       then checks/cap_hand.py on each array (section 8.2)
     - build/report/CELL.txt and build/extracted/CELL.spice of each array
   * - 5
     - ``make wiring-read``
     - the extracted amplifiers, as the datasheets of both amplifiers give
   * - 6
     - checks/stretch_rows.py (section 13)
     - the configuration and the last report of primitives, miller and
       folded, and signoff/pending

``make test`` holds the arithmetic of both cascode benches.
tests/test_cascode_bench.py runs each bench on a behavioural mirror with
set gains and output resistances, and requires the printed current
errors and both printed resistances to equal the set values.

13. Stretch-row check
=====================

checks/stretch_rows.py holds the stretch rows of every configuration in
the Makefile's CONFIGS against the pending list. The stretch rows of a
configuration are its rows with ``stretch = true`` in signoff/NAME.toml
and in every file that it includes. The check compares them with the
stretch rows that the last ``signoff run`` of the configuration notes in
build/signoff/NAME/report.json. The table below gives each state that a
report can give a stretch row and what signoff/pending must then hold.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - State in the report
     - Meaning
     - Row stretch:NAME:ROW in signoff/pending
   * - met
     - met after extraction
     - must not stand
   * - missed
     - missed after extraction
     - must stand
   * - met on the schematic
     - met by a configuration without a layout
     - may stand until the layout meets it
   * - missed on the schematic
     - missed by a configuration without a layout
     - must stand
   * - not measured
     - a row that needs the layout, such as the area, in a configuration
       without one
     - must not stand

A row met on the schematic alone may keep its pending row, because a
stretch row leaves the list only when it is met after extraction (Lisma
architecture, section 8.4). A pending row with nothing after its key
fails, because each row gives its figure and run there, and so does a
pending row that repeats another.

The check also fails when the report leaves out a stretch row of the
specification or notes one that the specification does not hold, when a
configuration has no report or a report has no configuration, and when a
pending row names a row that the report does not hold or a configuration
without a report. It fails when two files of one configuration hold the
same stretch row, and when a configuration, a file that it includes, a
report or a pending line can't be read. tests/test_stretch_rows.py holds
a case of each rule.
