=====================================================
Lisma folded_amp: folded-cascode error amplifier
=====================================================

This datasheet gives folded_amp as laid out and signed off after
extraction, together with the sizing at schematic level that led to it.
Section 6 gives every row on the extracted netlist beside the same row on
the xschem netlist, and sections 7 to 12 give the studies at schematic
level.

1. Design
=========

folded_amp is the second error amplifier of the regulation loop, with the
interface of miller_amp. It compares the reference on INP with the divided
output on INN and drives a 2 pF load. It has one stage. The PMOS input
pair M1 and M2 is that of miller_amp, and its nwell is tied to its common
source, the net tail. The pair's drains X1 and X2 fold into the sources of
the NMOS cascodes M3C and M4C, which sit on the current sinks M3 and M4. A
wide-swing PMOS cascode mirror, M11 and M11C on the reference side and M12
and M12C on the output side, turns the two branches into one output. The
2 pF load is the only compensation, so the cell holds no capacitor.

IBIAS sinks 5 uA into the NMOS diode M9. M10 copies that current into the
PMOS diode M8, and M13 pulls a copy of it out of the PMOS bias stack of
PCG. M8 feeds the tail M5 with 12 uA, the NMOS bias stack of NCG with
3 uA through M15 and the reference of the NMOS cascode mirror, nref, with
3 uA through M16. The sinks carry three times the reference, 9 uA each.
Each pair device carries 6 uA, so each cascode and each load device
carries 3 uA. The amplifier draws 39 uA from VDD by design, with the bias
branch included.

Each cascode gate comes from a bias stack that one current sets. The
stack of NCG is the diode MNSC, an nfet_01v8_lvt of the cascodes' finger
and current density, over MNS, an nfet_01v8 in fingers of the sinks whose
gate is also on NCG. MNS works in triode and holds the node ncg_middle,
and with it the sinks' drains X1 and X2, near the saturation voltage of a
sink. The stack of PCG is the PMOS diode MPSC over MPS in the same way,
and it sets the drains of M11 and M12. The reference MNR and its cascode
MNRC form the wide-swing input of the NMOS mirror, with the gate of MNR on
the cascode's drain nref.

The schematic is xschem/folded_amp.sch with its symbol
xschem/folded_amp.sym, drawn with the kit's xschem symbols. ``make
xschem`` writes its netlist to build/xschem/folded_amp.spice, which
is the LVS schematic of the layout. signoff/folded.toml simulates the
extracted layout for every row, and the xschem netlist for the runs at
schematic level.

2. Ports
========

The ports are listed below in their netlist order, which the symbol and
the layout share.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - INP
     - input
     - non-inverting input, the reference side
   * - INN
     - input
     - inverting input, the divider side
   * - OUT
     - output
     - drives 2 pF
   * - IBIAS
     - input
     - 5 uA sunk from a source tied to VDD

3. Devices
==========

Each device is drawn with the total width W, the length L and the finger
count nf that its primitive draws, as the table below gives with the
width of one finger. The currents are those that the mirror ratios set
from 5 uA in IBIAS. Dummies are left out of the schematic, because LVS
drops them. The NMOS bodies are on VSS, the PMOS bodies on VDD, and the
bodies of M1 and M2 on tail.

.. list-table::
   :header-rows: 1
   :widths: 11 16 14 9 10 9 31

   * - Device
     - Model
     - W / L (um)
     - Fingers
     - Finger W (um)
     - Current
     - Role
   * - M9
     - nfet_01v8
     - 4 / 2
     - 2
     - 2
     - 5 uA
     - IBIAS diode
   * - M10
     - nfet_01v8
     - 4 / 2
     - 2
     - 2
     - 5 uA
     - feed of the PMOS bias diode
   * - M13
     - nfet_01v8
     - 4 / 2
     - 2
     - 2
     - 5 uA
     - pull of the PCG stack
   * - M8
     - pfet_01v8
     - 40 / 1
     - 5
     - 8
     - 5 uA
     - PMOS bias diode
   * - M5
     - pfet_01v8
     - 96 / 1
     - 12
     - 8
     - 12 uA
     - tail
   * - M15
     - pfet_01v8
     - 24 / 1
     - 3
     - 8
     - 3 uA
     - feed of the NCG stack
   * - M16
     - pfet_01v8
     - 24 / 1
     - 3
     - 8
     - 3 uA
     - feed of nref
   * - M1, M2
     - pfet_01v8
     - 80 / 1 each
     - 8 each
     - 10
     - 6 uA
     - input pair
   * - MNR
     - nfet_01v8
     - 80 / 4
     - 8
     - 10
     - 3 uA
     - reference of the NMOS cascode mirror
   * - M3, M4
     - nfet_01v8
     - 240 / 4 each
     - 24 each
     - 10
     - 9 uA
     - current sinks at the fold
   * - MNRC
     - nfet_01v8_lvt
     - 40 / 1
     - 8
     - 5
     - 3 uA
     - cascode of the reference
   * - M3C, M4C
     - nfet_01v8_lvt
     - 120 / 1 each
     - 24 each
     - 5
     - 3 uA
     - NMOS cascodes
   * - MNSC
     - nfet_01v8_lvt
     - 120 / 1
     - 24
     - 5
     - 3 uA
     - diode of the NCG stack
   * - MNS
     - nfet_01v8
     - 30 / 4
     - 3
     - 10
     - 3 uA
     - triode device of the NCG stack
   * - M11, M12
     - pfet_01v8
     - 12 / 1.5 each
     - 8 each
     - 1.5
     - 3 uA
     - PMOS load
   * - M11C, M12C
     - pfet_01v8
     - 12 / 1.5 each
     - 8 each
     - 1.5
     - 3 uA
     - PMOS cascodes of the load
   * - MPSC
     - pfet_01v8
     - 19.5 / 1.5
     - 13
     - 1.5
     - 5 uA
     - diode of the PCG stack
   * - MPS
     - pfet_01v8
     - 1.5 / 1.5
     - 1
     - 1.5
     - 5 uA
     - triode device of the PCG stack

The sizes differ from the starting sizes of the Lisma architecture,
section 7.5, in the tail of 12 uA, the sinks of 9 uA and their length of
4 um, and the load of 12/1.5. Section 12 records the attempts behind them.
The NMOS mirror row and the cascodes over it are drawn in fingers of
10 um and 5 um, because fingers of 16 um put the mirror row of
mirror_n_cascode past the kit's latch-up distance of 15 um from a tap,
rules LU.2 and LU.3. MNS is 30/4 in three fingers of the sinks' 10 um,
which is 0.375 of the NMOS mirror's unit W/L of 80/4, near the third that
the architecture names. MPS is an eighth of the PMOS unit's W/L, because
the third left M11 and M12 at the edge of saturation, as section 12
gives, and the PMOS side has headroom to spare. MNSC runs at the current
density of M3C and M4C, 3 uA in 24 fingers, and MPSC at about that of
M11C and M12C, 5 uA in 13 fingers against 3 uA in 8.

4. Layout
=========

4.1 Floorplan
-------------

The generator src/block/folded.rs builds folded_amp from five primitive
instances, each a GDS subcell of its own, and routes them. The cell is
322.24 um wide and 60.05 um tall in run G1, as its LEF view is, and run
L1 measures its area at 19350.51 um2. The NMOS band sits on the VSS rail along the
bottom edge, with the IBIAS mirror at the left edge next to the IBIAS
port and the cascode sinks beside it. The sinks are 299.44 um long and
set the width of the cell. Above the NMOS band a channel 4 um high
carries the bias lines pbias and PCG, which pass under the pair. The
upper band holds the input pair in its own well 30 um from the left edge,
where the input ports are, the PMOS bias mirror 12 um right of the pair,
and the PMOS cascode load at the right edge. The bias mirror and the load
sit under the VDD rail along the top edge, and the tops of the pair, the
bias mirror and the load lie on one line.

The picture below shows the built layout in the kit's KLayout layer
colours. Only the cell's own port labels are drawn.

.. figure:: folded_amp_layout.png
   :alt: Layout of folded_amp, the NMOS band on the VSS rail and the pair, the bias mirror and the load under the VDD rail
   :width: 100%

   Layout of folded_amp from the built GDS in run P1.

Run P1 is ``make picture PICTURE_CELL=folded_amp
PICTURE_PNG=doc/folded_amp_layout.png PICTURE_WIDTH=1200`` on commit
8a84134. It writes doc/folded_amp_layout.png, 1200 by 296 pixels, with
doc/layout_picture.py and KLayout 0.30.12, and the PNG text chunk named
Description records the command and the commit.

The table below gives each instance with its place, the lower left corner
of its placed outline and its size, as run G1 reads them from the built
GDS. Every instance is placed as drawn, without a turn or a mirror.

.. list-table::
   :header-rows: 1
   :widths: 9 17 20 26 14 14

   * - Instance
     - Cell
     - Devices
     - Place
     - Corner (um)
     - Size (um)
   * - bias_n
     - mirror_n_folded_bias
     - M9, M10, M13
     - NMOS band, left edge, next to the IBIAS port
     - 0, 1.00
     - 21.80 x 7.30
   * - sinks
     - mirror_n_cascode
     - MNR, M3, M4 under MNRC, M3C, M4C, and MNSC over MNS
     - NMOS band, from bias_n to the right edge
     - 22.80, 1.00
     - 299.44 x 23.88
   * - pair
     - diffpair_p_input
     - M1, M2
     - upper band, 30 um from the left edge, between the input ports and
       bias_p
     - 30.00, 28.88
     - 18.06 x 30.17
   * - bias_p
     - mirror_p_folded_bias
     - M8, M5, M15, M16
     - upper band under the VDD rail, 12 um right of the pair
     - 60.06, 45.04
     - 36.40 x 14.01
   * - load
     - mirror_p_cascode
     - M11, M12 under M11C, M12C, and MPSC over MPS
     - upper band under the VDD rail, at the right edge
     - 258.18, 48.26
     - 64.06 x 10.79

Every MOS primitive keeps its own guard ring. In run K1 the guard-ring
check finds 90 MOS devices in the cell, each inside a closed ring, the
NMOS devices in P+ rings on VSS, the pair in its N+ ring on tail and the
other PMOS devices in N+ rings on VDD, so VSS is the only net that taps
the substrate. The pair's nwell is on tail, and in run G1 it lies
12.00 um from the bias mirror's well against the 1.27 um of nwell.2a.

4.2 Routing
-----------

Routes run on met2 and met3 between the instances, with met2 along the
cell and met3 across it. The table below gives the path of each net
between the instances, with the length of each top-level wire as run G1
reads it from the built GDS, via pads included. Each x is measured from
the cell's left edge.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Net
     - Path
   * - VDD
     - met1 over the top ring sides of bias_p and the load, and a met2
       rail above them from x = 60.06 um to the right edge, joined by
       via1, which is the port at the top edge
   * - VSS
     - met1 over the bottom ring sides of the NMOS band, and a met2 rail
       under it along the whole width, joined by via1, which is the port
       at the bottom edge
   * - IBIAS
     - met2 from the input track of bias_n to the port at the left edge,
       5.94 um
   * - pbias
     - a met3 riser of 19.21 um from the first output of bias_n up to the
       channel, met2 along the channel for 60.52 um under the pair, and a
       met3 riser of 31.04 um up to the input track of bias_p
   * - PCG
     - a met3 riser of 19.09 um from the second output of bias_n up to
       the channel, met2 along the channel for 287.07 um under the pair,
       and a met3 riser of 32.16 um at x = 297.59 um up to the CG track of
       the load
   * - INP, INN
     - met2 from the pair's gate columns to the ports at the left edge,
       31.91 um each, crossing no other route of the cell
   * - tail
     - met2 of 17.83 um from the pair's S column to a met3 riser of
       11.41 um onto the first output track of bias_p
   * - X1
     - met2 of 3.31 um from the pair's D1 column to a met3 drop of
       30.16 um at x = 48.74 um, straight onto the MIDDLE1 track of the
       sinks
   * - X2
     - met2 of 3.83 um from the pair's D2 column to a met3 drop of
       30.21 um at x = 49.76 um, straight onto the MIDDLE2 track of the
       sinks
   * - nref
     - a met3 drop of 36.30 um at x = 81.95 um from the third output track
       of bias_p straight onto the IN track of the sinks
   * - NCG
     - a met3 drop of 28.03 um at x = 73.85 um from the second output
       track of bias_p, met2 of 237.16 um under bias_p and the load, and
       a met3 drop of 6.25 um at x = 310.63 um onto the CG track of the
       sinks
   * - load_in
     - a met3 drop of 34.50 um at x = 259.78 um from the IN track of the
       load straight onto the OUT1 track of the sinks
   * - OUT
     - a met3 drop of 34.49 um at x = 266.82 um from the OUT track of the
       load straight onto the OUT2 track of the sinks, and met2 of
       55.62 um from the drop to the port at the right edge

The middle nodes of the two cascode cells, ncg_middle, nref_middle,
pcg_middle, load_middle and out_middle in the extracted netlist, stay
inside their cells, and the block routes none of them. Inside the sinks the tracks that the drops
land on run along the mirror row. In the LEF view of mirror_n_cascode
MIDDLE1 is 246.54 um long, MIDDLE2 228.26 um, OUT1 249.12 um and OUT2
230.84 um, so X1, X2, load_in and OUT each carry a track of 228 to 249 um
inside the cell and a drop of about 30 to 35 um outside it.

The six ports are pins on met2 at the cell's edge, labelled in the top
cell, in the order of section 2. The generator also writes the Rust
netlist build/spice/folded_amp.spice, in which the amplifier
instantiates the five primitive subcircuits with their dummies, and the
LEF view lef/folded_amp.lef.

4.3 Primitive cells
-------------------

The table below gives the parameters of each instance's cell in the form
of cells.toml, with w and l the width and length of one finger in um and
fingers the fingers of one unit of the ratio, and the size of each cell's
LEF view at commit 153f144.

.. list-table::
   :header-rows: 1
   :widths: 17 23 44 16

   * - Instance
     - Cell
     - Parameters
     - LEF size (um)
   * - bias_n
     - mirror_n_folded_bias
     - device nfet_01v8, w 2.0, l 2.0, fingers 2, ratio [1, 1, 1],
       dummies 1
     - 21.8 x 7.3
   * - bias_p
     - mirror_p_folded_bias
     - device pfet_01v8, w 8.0, l 1.0, fingers 1, ratio [5, 12, 3, 3],
       dummies 1
     - 36.4 x 14.01
   * - pair
     - diffpair_p_input
     - as miller_amp uses it, device pfet_01v8, w 10.0, l 1.0, fingers 8,
       rows 2, dummies 1
     - 18.06 x 30.17
   * - sinks
     - mirror_n_cascode
     - device nfet_01v8, w 10.0, l 4.0, fingers 8, ratio [1, 3, 3],
       dummies 1, cascode_device nfet_01v8_lvt, cascode_w 5.0,
       cascode_l 1.0, stack_lower_fingers 3, stack_diode_fingers 24
     - 299.44 x 23.88
   * - load
     - mirror_p_cascode
     - device pfet_01v8, w 1.5, l 1.5, fingers 8, ratio [1, 1],
       dummies 1, cascode_device pfet_01v8, cascode_w 1.5,
       cascode_l 1.5, stack_lower_fingers 1, stack_diode_fingers 13
     - 64.06 x 10.79

The devices hold 3232 um2 of gate together, 2360 um2 of it in the mirror
row of mirror_n_cascode, which is 59 fingers 10 um wide and 4 um long.

4.4 Area
--------

The stretch row area is missed. Run L1 measures the bounding box of
folded_amp, guard rings included, at 19350.51 um2 against at most
5000 um2. mirror_n_cascode alone is 299.44 by 23.88 um, 7150.63 um2,
which is more than the row allows for the whole cell, and 2360 um2 of it
is the gate of its mirror row. The sinks set the cell's width, so the
upper band is as wide as they are. The pair, the bias mirror and the load
cover 118.52 um of its 322.24 um, and the stretch between the bias
mirror's right edge at x = 96.46 um and the load's left edge at
x = 258.18 um, 161.72 um or half the cell's width, holds only the NCG
line and the VDD rails.

The sink row's length comes from the sizes of section 3, which the
window's lower edge needs. Sizing attempts F1 and F8 of section 12 show
that shorter or narrower sinks lose gain at VCM 0.30 V, and a sink row
folded in two is not a form that the cascode mirror draws yet. No
layout attempt on the area has been run, so the row stands in
signoff/pending with the figure of run L1 and is not shown out of reach.

5. Runs that made the figures
=============================

Every figure of folded_amp in sections 4 to 15 names one of the runs
below. The
layout runs L1 and E1 were made on commit 3ed7a1a, the Bode run B1 on
commit 671c083, the picture run P1 on commit 8a84134 and the guard-ring
run K1 on commit 153f144. ``lisma build folded_amp`` writes the same
bytes of build/gds/folded_amp.gds on all four commits, which ``cmp``
shows, so the four runs share one layout, and run G1 read that GDS. The
schematic and the ac, icmr and noise benches of these commits are those
of run R2.

Runs R2, S2, U2, N2, W3 and W4 were made on commit c0a4989, whose
schematic is that of commit abbefeb, and they repeat on it the runs R1,
S1, U1, N1, W1 and W2 of the schematic before that commit, whose figures
this datasheet no longer gives. The sizing attempts F1 to F12 simulate
copies of the xschem netlist with edited sizes through ``-D
netlist_folder=FOLDER``. F1 is the netlist of commit e7eb4db as it is and
F9 the netlist of commit df932ca, whose sizes section 12 gives. Each
other attempt is a copy of one of the two with the sizes of section 12.
The comparison of section 13 and the faults of section 14 are not run
yet, so the table names no run of theirs.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - What it gives
   * - L1
     - ``signoff run signoff/folded.toml``
     - The lock, drc in the kit's KLayout deck and in Magic, lvs of the
       extracted layout against the xschem netlist, pex, lef and rebuilt,
       and every row on the extracted netlist at the eight corners, with
       the offset over 40 fixed-seed mismatch samples at tt.
   * - E1
     - ``signoff extract signoff/folded.toml folded_amp``, then a sum of
       the extracted netlist's capacitor lines for each net, made outside
       the project's checks
     - The wiring per net of section 6.4.
   * - G1
     - KLayout's Python module on build/gds/folded_amp.gds
     - The places and sizes of the instances, the lengths of the routes
       and the distance between the wells in section 4.
   * - K1
     - ``checks/guard_ring.py build/gds/folded_amp.gds`` under
       $PYTHON_EXE, the check that ``make check`` runs on every MOS cell
     - The guard rings of section 4.1.
   * - B1
     - ``make bode BODE_CELL=folded_amp BODE_CONFIG=folded``
     - The bode bench at tt and at ff_cold on the extracted netlist, and
       the Bode plot of section 6.3, drawn from its files by
       doc/bode_plot.py.
   * - P1
     - ``make picture PICTURE_CELL=folded_amp
       PICTURE_PNG=doc/folded_amp_layout.png PICTURE_WIDTH=1200``
     - The layout picture of section 4.1, drawn from the built GDS by
       doc/layout_picture.py.
   * - R2
     - ``signoff run signoff/folded.toml -j 4``
     - Every row on the schematic at the eight corners, and the offset
       over 40 fixed-seed mismatch samples at tt.
   * - S2
     - ``signoff sim signoff/folded.toml saturation --schematic --corner
       CORNERS --samples 0`` with the eight corners
     - The saturation margins of section 8.
   * - U2
     - ``signoff sim signoff/folded.toml startup --schematic --corner
       tt,ss_cold,ff_hot --samples 0``
     - The start-up of section 9.
   * - W3, W4
     - ``make wiring WIRING_CELL=folded_amp WIRING_CONFIG=folded
       WIRING_BENCH="ac icmr" WIRING_CORNER=ss_hot,ff_cold,ff_hot_low
       WIRING="..."``
     - The rows of section 10 with capacitance to VSS added on named nets
       of a copy of the netlist.
   * - W5
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner CORNER
       --samples 0 -D netlist_folder=FOLDER`` for the ac and icmr benches
       at ss_hot and ff_cold, on commit d145de5, with FOLDER holding a copy
       of the netlist to which capacitors to VSS were added as ``make
       wiring`` adds them
     - The rows of section 10 with the wiring of the two cascode cells on
       X1, X2, load_in and OUT.
   * - N2
     - ``signoff sim signoff/folded.toml noise_parts --schematic --corner
       CORNERS --samples 0`` with the eight corners
     - The sources of the input noise in section 11.
   * - F1 to F12
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner
       CORNER --samples 0 -D netlist_folder=FOLDER``
     - The icmr bench at the eight corners, the ac bench at tt, ss_hot
       and ff_cold, the noise bench at tt and ss_hot, and in every
       attempt but F3 the saturation bench at ss_hot, ff_hot_low and
       ss_cold.

6. Results after extraction
===========================

Run L1, ``signoff run signoff/folded.toml`` on commit 3ed7a1a, ends in
SIGNOFF PASS. The lock holds, the layout is clean in the kit's KLayout
and Magic DRC, and netgen matches its extraction to the xschem netlist,
both cascode cells included. pex and lef pass, and the rebuilt LEF equals
the committed one. The binding row supply_current holds at every corner
on the extracted netlist. Every other row is a stretch row, which the run
prints and which gates nothing. The table below gives each row's worst
figure over the eight corners after extraction beside the worst figure
on the schematic in run R2. The worst corner of every row is the same in
both runs. The frequencies are given to three decimals, because two of
them lie within 5 kHz of the 5 MHz of their rows.

.. list-table::
   :header-rows: 1
   :widths: 18 17 17 17 15 16

   * - Row
     - Limit
     - R2, schematic
     - L1, extracted
     - Corner
     - Result after extraction
   * - dc_gain
     - at least 60 dB
     - 66.45 dB
     - 66.41 dB
     - ss_hot
     - met
   * - ugbw
     - at least 5 MHz
     - 5.423 MHz
     - 4.998 MHz
     - ss_hot
     - missed
   * - phase_margin
     - at least 55 deg
     - 58.88 deg
     - 55.69 deg
     - ss_hot
     - met
   * - supply_current (binding)
     - at most 100 uA
     - 40.64 uA
     - 40.64 uA
     - ff_hot
     - met
   * - psrr
     - at least 50 dB
     - 68.79 dB
     - 68.71 dB
     - ss_cold
     - met
   * - gain_cm_low
     - at least 60 dB
     - 61.21 dB
     - 61.20 dB
     - ff_hot
     - met
   * - gain_cm_high
     - at least 60 dB
     - 67.25 dB
     - 67.21 dB
     - ss_hot
     - met
   * - ugbw_cm_low
     - at least 5 MHz
     - 5.320 MHz
     - 4.907 MHz
     - ss_hot
     - missed
   * - ugbw_cm_high
     - at least 5 MHz
     - 5.426 MHz
     - 5.001 MHz
     - ss_hot
     - met
   * - psrr_cm_high
     - at least 50 dB
     - 63.99 dB
     - 63.86 dB
     - ss_cold
     - met
   * - offset, mean plus and minus three sigma
     - -6 to 6 mV
     - -3.23 to 3.75 mV
     - -4.44 to 4.69 mV
     - tt, 40 samples
     - met
   * - input_noise
     - at most 50 nV/rtHz
     - 66.81 nV/rtHz
     - 66.83 nV/rtHz
     - ss_hot
     - missed
   * - cmrr
     - at least 70 dB
     - 98.10 dB
     - 97.50 dB
     - ss_cold
     - met
   * - area
     - at most 5000 um2
     - not measured
     - 19350.51 um2
     - bounding box
     - missed

Four stretch rows are missed after extraction, ugbw, ugbw_cm_low,
input_noise and area, and section 6.2 gives each with its cause. The
other nine stretch rows are met at every corner where they run. On the
schematic only input_noise was missed.

The offset row runs at tt alone, as the locked specification gives. The
band of run L1, from -4.44 to 4.69 mV, gives a mean of 0.13 mV and a
sigma of 1.52 mV, against 0.26 mV and 1.16 mV in run R2. The extracted
netlist holds the dummies that the schematic leaves out and lists its
devices in another order, so the fixed seeds do not draw the same
mismatch on the same devices, and the two bands are no like-for-like
comparison of the layout.

6.1 Rows at each corner
-----------------------

Every row at each corner is given below on the schematic and after
extraction, each cell as the figure of run R2, a slash and the figure of
run L1, both from the values file spec/values.csv of each run. The
corners are those of Lisma architecture, section 8.2. The table below
gives the figures of the ac bench.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Corner
     - Gain (dB)
     - UGBW (MHz)
     - PM (deg)
     - IDD (uA)
     - PSRR (dB)
     - CMRR (dB)
   * - tt
     - 68.52 / 68.51
     - 6.584 / 6.086
     - 60.70 / 57.43
     - 39.43 / 39.43
     - 71.16 / 71.14
     - 107.20 / 107.01
   * - ss_hot
     - 66.45 / 66.41
     - 5.423 / 4.998
     - 58.88 / 55.69
     - 39.48 / 39.49
     - 69.36 / 69.29
     - 108.25 / 107.81
   * - ss_cold
     - 68.59 / 68.55
     - 7.458 / 6.887
     - 60.03 / 57.23
     - 37.99 / 37.99
     - 68.79 / 68.71
     - 98.10 / 97.50
   * - ff_cold
     - 69.97 / 70.00
     - 8.281 / 7.667
     - 59.98 / 56.57
     - 39.65 / 39.65
     - 72.97 / 73.00
     - 106.46 / 106.40
   * - ff_hot
     - 67.37 / 67.39
     - 5.769 / 5.338
     - 60.79 / 57.27
     - 40.64 / 40.64
     - 71.97 / 71.99
     - 113.89 / 112.75
   * - ff_hot_low
     - 67.27 / 67.29
     - 5.572 / 5.156
     - 60.94 / 57.52
     - 39.65 / 39.65
     - 70.46 / 70.48
     - 116.66 / 114.94
   * - ss_lowrc
     - 68.12 / 68.08
     - 6.643 / 6.127
     - 59.58 / 56.35
     - 39.90 / 39.90
     - 71.51 / 71.45
     - 105.14 / 104.93
   * - ff_highrc
     - 68.79 / 68.82
     - 6.491 / 6.016
     - 62.01 / 58.72
     - 38.90 / 38.90
     - 70.52 / 70.55
     - 111.25 / 110.61

The icmr rows and the input noise at each corner are given below in the
same form, run R2 before the slash and run L1 after it.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Corner
     - Gain at 0.30 V (dB)
     - Gain at 0.45 V (dB)
     - UGBW at 0.30 V (MHz)
     - UGBW at 0.45 V (MHz)
     - PSRR at 0.45 V (dB)
     - Noise (nV/rtHz)
   * - tt
     - 65.68 / 65.68
     - 69.08 / 69.08
     - 6.531 / 6.038
     - 6.580 / 6.083
     - 71.12 / 71.10
     - 58.63 / 58.63
   * - ss_hot
     - 61.52 / 61.51
     - 67.25 / 67.21
     - 5.320 / 4.907
     - 5.426 / 5.001
     - 69.31 / 69.25
     - 66.81 / 66.83
   * - ss_cold
     - 67.17 / 67.13
     - 67.65 / 67.59
     - 7.624 / 7.029
     - 6.729 / 6.257
     - 63.99 / 63.86
     - 51.68 / 51.71
   * - ff_cold
     - 67.91 / 67.93
     - 70.46 / 70.49
     - 8.244 / 7.633
     - 8.274 / 7.662
     - 72.94 / 72.97
     - 49.29 / 49.25
   * - ff_hot
     - 61.21 / 61.20
     - 68.31 / 68.34
     - 5.613 / 5.199
     - 5.781 / 5.349
     - 71.98 / 71.99
     - 65.71 / 65.67
   * - ff_hot_low
     - 61.23 / 61.21
     - 68.18 / 68.21
     - 5.433 / 5.032
     - 5.577 / 5.162
     - 70.42 / 70.45
     - 66.55 / 66.51
   * - ss_lowrc
     - 65.48 / 65.45
     - 68.68 / 68.64
     - 6.589 / 6.078
     - 6.644 / 6.128
     - 71.49 / 71.42
     - 58.19 / 58.21
   * - ff_highrc
     - 65.76 / 65.78
     - 69.34 / 69.37
     - 6.449 / 5.977
     - 6.469 / 5.998
     - 70.42 / 70.45
     - 59.32 / 59.28

The unity-gain frequency falls by 7.3 to 7.8 % from the schematic at
every corner and at both edges of the window, 6.584 to 6.086 MHz at tt,
and the phase margin falls by 2.80 to 3.52 deg. The DC gains, the supply
rejections and the supply current move by less than 0.14 dB or 0.1 %, and
so does the input noise. The common-mode rejection falls by at most
1.72 dB, at ff_hot_low, and its least figure of 97.50 dB at ss_cold lies
27.50 dB above the row.

6.2 Missed stretch rows
-----------------------

The table below gives each stretch row that run L1 reports missed, with
its figure, its corner, the next least figure where one corner alone
misses, and the section that gives its cause. Each of them stands in
signoff/pending as stretch:folded:ROW with the figure of run L1.

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 13 22 16

   * - Row
     - Limit
     - L1, extracted
     - Corner
     - Other corners
     - Cause
   * - ugbw
     - at least 5 MHz
     - 4.998 MHz
     - ss_hot
     - met, least 5.156 MHz at ff_hot_low
     - wiring, this section
   * - ugbw_cm_low
     - at least 5 MHz
     - 4.907 MHz
     - ss_hot
     - met, least 5.032 MHz at ff_hot_low
     - wiring, this section
   * - input_noise
     - at most 50 nV/rtHz
     - 66.83 nV/rtHz
     - ss_hot
     - missed at six more, met at ff_cold with 49.25 nV/rtHz
     - the sinks, section 11
   * - area
     - at most 5000 um2
     - 19350.51 um2
     - bounding box
     - no corner
     - the sink row, section 4.4

The unity-gain frequency at ss_hot misses ugbw by 2.4 kHz and ugbw_cm_low
by 93 kHz, and ugbw_cm_high holds by 1.4 kHz. The cause is the wiring on
the nodes of the signal path. In run E1 the fold nodes X1 and X2 and the
nodes load_in and OUT each carry 74 to 107 fF of extracted capacitance,
as section 6.4 gives, and most of it lies in the sinks' middle and output
tracks, which run 228 to 249 um along the mirror row of mirror_n_cascode
(section 4.2). The sum over the two cascode cells extracted alone gave
85.5, 73.7, 92.5 and 66.2 fF on the same four nets (section 10), 76 to
96 % of the sums on the block. Capacitance on X1 and X2 lowers the poles
at the sources of the NMOS cascodes, and capacitance on load_in the pole
of the load mirror. Those poles cost frequency and margin near the
crossing, and the capacitance on OUT adds to the 2 pF load.

The schematic had shown this. Run W3, with 30 fF to VSS on each of X1,
X2 and load_in and 150 fF on OUT, took ugbw_cm_low at ss_hot to
4.997 MHz, under the 5 MHz of the row, and run W5, with the two cells'
own wiring on the four nets, left 80 kHz. The table below gives the
three runs beside run L1 at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - R2, schematic
     - W3, schematic
     - W5, schematic
     - L1, extracted
   * - ugbw (MHz)
     - 5.423
     - 5.09
     - 5.18
     - 4.998
   * - ugbw_cm_low (MHz)
     - 5.320
     - 4.997
     - 5.08
     - 4.907
   * - phase_margin (deg)
     - 58.88
     - 59.41
     - 56.47
     - 55.69

Run W5 already takes 2.41 deg of the 3.19 deg that the phase margin loses
at ss_hot after extraction, where run W3, whose capacitance is to VSS
alone and weighs most on OUT, raises it. The tail carries the 12 uA that
Lisma architecture, section 7.5, allows, and the pair's transconductance
at 6 uA and 125 C sets the frequency with the 2 pF load. No attempt to
recover either row after extraction has been run, so both stand in
signoff/pending with the figures of run L1 and are not shown out of
reach.

The input noise moves by less than 0.1 % with the layout, and section 11
gives its analysis with the three recorded attempts F3, F7 and F8. The
area is missed because of the sink row, as section 4.4 gives.

6.3 Loop gain against frequency
-------------------------------

The figure below is the Bode plot of the loop gain of the extracted
folded_amp in the unity-gain follower of the ac bench, at tt and at
ff_cold, the corner of the greatest unity-gain frequency. The upper panel
gives the magnitude in dB and the lower panel the phase in degrees, from
0.1 Hz to 1 GHz. The dashed lines mark 0 dB and -125 deg, the phase at
which the margin equals the 55 deg of the row phase_margin, and the dots
mark each corner's unity crossing.

.. figure:: folded_amp_bode.svg
   :alt: Magnitude and phase of the loop gain of folded_amp at tt and ff_cold
   :width: 100%

   Loop gain of the extracted folded_amp at tt and ff_cold in run B1.

Run B1 is ``make bode BODE_CELL=folded_amp BODE_CONFIG=folded`` on commit
671c083. It runs the bode bench of section 16 with ``signoff sim`` at
each corner on the extracted netlist, which ``signoff sim`` extracts by
itself, and doc/bode_plot.py draws the figure from the two files that the
bench writes, as the datasheet Lisma miller_amp: two-stage Miller error
amplifier, section 7.1, describes. An XML comment in the SVG names the
script, the command and the commit of the run.

The table below gives the three figures at both corners as the plot's
legend prints them and as the ac bench prints them in run L1.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Corner
     - Figure
     - Plot, run B1
     - ac bench, run L1
   * - tt
     - DC loop gain
     - 68.51 dB
     - 68.51 dB
   * - tt
     - Unity-gain frequency
     - 6.086 MHz
     - 6.086 MHz
   * - tt
     - Phase margin
     - 57.43 deg
     - 57.43 deg
   * - ff_cold
     - DC loop gain
     - 70.00 dB
     - 70.00 dB
   * - ff_cold
     - Unity-gain frequency
     - 7.667 MHz
     - 7.667 MHz
   * - ff_cold
     - Phase margin
     - 56.57 deg
     - 56.57 deg

The two readings agree to the digits given. The least phase margin after
extraction falls at ss_hot, 55.69 deg in run L1, a corner that ``make
bode`` does not draw.

6.4 Wiring per net
------------------

Run E1 extracts folded_amp as ``signoff`` does and sums the capacitor
lines of the extracted netlist for each net. The sum is a reading outside
the project's checks, and it counts the capacitance to every other net,
where the wiring reader checks/wiring.py counts the capacitance to VSS and
VDD alone. The wiring reader does not read folded_amp yet, so its column
below is not run yet, and its figures are to replace the sums of run E1
as the wiring of record. The table below gives the sum for the nets of
the signal path and the input pair, its share to VSS and to VDD, and the
largest couplings to other nets.

.. list-table::
   :header-rows: 1
   :widths: 11 13 12 12 32 20

   * - Net
     - Sum, E1 (fF)
     - To VSS, E1 (fF)
     - To VDD, E1 (fF)
     - Largest couplings, E1 (fF)
     - Wiring reader (fF)
   * - X1
     - 106.57
     - 11.11
     - 0.00
     - X2 25.64, nref 22.23, nref_middle 18.35
     - not run yet
   * - X2
     - 96.39
     - 13.88
     - 0.00
     - X1 25.64, nref 22.90, tail 11.01
     - not run yet
   * - load_in
     - 96.08
     - 15.85
     - 12.91
     - OUT 26.22, nref 20.96
     - not run yet
   * - OUT
     - 74.14
     - 22.56
     - 2.38
     - load_in 26.22, NCG 8.66, X2 6.58
     - not run yet
   * - INP
     - 19.59
     - 2.65
     - 0.00
     - tail 10.55, X1 4.91
     - not run yet
   * - INN
     - 19.77
     - 2.69
     - 0.00
     - tail 11.19, X2 4.39
     - not run yet

X1 carries 10.18 fF more than X2. X1 couples 18.35 fF to nref_middle,
the middle node of the sinks' reference, where X2 couples 0.90 fF. INP
and INN differ by 0.18 fF in the sum and by 0.04 fF to VSS, and they
couple 1.24 fF to each other.

7. Results at schematic level
=============================

Run R2, ``signoff run signoff/folded.toml -j 4`` on commit c0a4989, was
made before the layout was drawn and ended in SIGNOFF OPEN. The binding
row supply_current held on the schematic at the eight corners, and its
item on the extracted netlist stood open in signoff/pending, because no
layout existed. Run L1 closes that item, and the row has left the list.
drc, lvs, pex and lef were not applicable in run R2, and the stretch row
area was not measured.

Section 6 gives the worst figure of every row in run R2 beside that of
run L1, and section 6.1 every figure of run R2 at each corner. On the
schematic every stretch row but input_noise was met at every corner. The
figures nearest their rows were ugbw_cm_low with 5.320 MHz and ugbw with
5.423 MHz, both at ss_hot, and gain_cm_low with 61.21 dB at ff_hot. The
input noise was met at ff_cold alone, with 49.29 nV/rtHz, and section 11
gives its analysis.

8. Saturation margins
=====================

The saturation bench prints the magnitude of vds less that of vdsat of
each device of the signal path in the follower, with INP at 0.30 V and
at 0.45 V. It reads device vectors that only the schematic netlist holds,
so the margins are taken at schematic level and none is taken after
extraction. The first table below gives the margins in mV of run S2 with
INP at 0.30 V, where OUT leaves least room for M4 and M4C.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - M1
     - 1060
     - 871
     - 1227
     - 1187
     - 831
     - 834
     - 1077
     - 1044
   * - M2
     - 1066
     - 877
     - 1229
     - 1194
     - 842
     - 841
     - 1085
     - 1048
   * - M5
     - 439
     - 403
     - 138
     - 520
     - 786
     - 429
     - 604
     - 273
   * - M3
     - 108
     - 102
     - 99
     - 115
     - 119
     - 114
     - 104
     - 111
   * - M4
     - 102
     - 96
     - 96
     - 108
     - 108
     - 108
     - 96
     - 107
   * - M3C
     - 532
     - 468
     - 268
     - 634
     - 835
     - 481
     - 703
     - 362
   * - M4C
     - 100
     - 75
     - 128
     - 116
     - 63
     - 63
     - 106
     - 95
   * - M11
     - 144
     - 164
     - 125
     - 126
     - 160
     - 157
     - 149
     - 138
   * - M12
     - 144
     - 164
     - 125
     - 126
     - 161
     - 158
     - 150
     - 138
   * - M11C
     - 683
     - 472
     - 848
     - 829
     - 458
     - 461
     - 686
     - 680
   * - M12C
     - 1120
     - 870
     - 991
     - 1354
     - 1240
     - 885
     - 1291
     - 951

The second table gives the margins in mV of run S2 with INP at 0.45 V,
where the tail has least headroom.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - M1
     - 1210
     - 1021
     - 1377
     - 1337
     - 981
     - 984
     - 1227
     - 1194
   * - M2
     - 1214
     - 1024
     - 1377
     - 1342
     - 989
     - 988
     - 1232
     - 1195
   * - M5
     - 289
     - 254
     - -5
     - 371
     - 637
     - 280
     - 455
     - 124
   * - M3
     - 107
     - 102
     - 93
     - 115
     - 118
     - 114
     - 104
     - 110
   * - M4
     - 104
     - 98
     - 93
     - 110
     - 111
     - 110
     - 98
     - 109
   * - M3C
     - 532
     - 467
     - 260
     - 634
     - 834
     - 480
     - 702
     - 361
   * - M4C
     - 248
     - 223
     - 281
     - 264
     - 210
     - 211
     - 254
     - 243
   * - M11
     - 142
     - 162
     - 105
     - 125
     - 159
     - 155
     - 148
     - 135
   * - M12
     - 143
     - 162
     - 105
     - 125
     - 160
     - 156
     - 148
     - 135
   * - M11C
     - 684
     - 474
     - 864
     - 830
     - 459
     - 463
     - 687
     - 682
   * - M12C
     - 970
     - 721
     - 843
     - 1204
     - 1090
     - 736
     - 1141
     - 801

Every margin is positive except that of the tail M5 at ss_cold with INP at
0.45 V, which is -5 mV. There run S2 puts tail at 1.563 V, so the pair
needs 1.113 V from source to gate and leaves M5 57 mV from source to
drain, and the tail delivers 9.60 uA of its 12 uA. That is under the
saturation voltage of any size of M5, because the pair is in weak
inversion there and its source-gate voltage falls little with its current.
Attempt F11 drew the PMOS bias mirror twice as wide and turned the margin
to 5 mV with 56 mV across M5 and 9.93 uA in the tail, so it bought no real
margin and was not taken. The upper edge of the window is set by this
headroom, as the Lisma architecture, section 7.1, gives. The rows at that
point still hold, with ugbw_cm_high at 6.73 MHz and psrr_cm_high at 63.99
dB at ss_cold in run R2. The least margin of the NMOS cascodes is that
of M4C at ff_hot with INP at 0.30 V, 63 mV, and the least of the sinks
are those of M3 and M4 at ss_cold with INP at 0.45 V, 93 mV each.

9. Start-up
===========

The startup bench ramps VDD from 0 V to the corner's supply in 10 us with
INP at 0.40 V, the follower closed and 5 uA into IBIAS, and reads OUT and
the cascode gates at 50 us. It also prints the DC operating point at the
full supply. The table below gives both for run U2.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - OUT at 50 us (V)
     - OUT, DC (V)
     - NCG at 50 us (V)
     - NCG, DC (V)
     - PCG at 50 us (V)
     - PCG, DC (V)
   * - tt
     - 0.4001
     - 0.4001
     - 0.5712
     - 0.5712
     - 0.4153
     - 0.4153
   * - ss_cold
     - 0.4000
     - 0.4000
     - 0.6319
     - 0.6319
     - 0.1660
     - 0.1660
   * - ff_hot
     - 0.4002
     - 0.4002
     - 0.4942
     - 0.4942
     - 0.7090
     - 0.7090

Both cascode gates come up from their feeds to their DC values at the
three corners, and OUT follows INP, so the cell needs no start-up device.

10. Phase margin and wiring
===========================

The nets X1, X2, load_in and OUT carry the high impedances of the signal
path. Runs W3 and W4 add capacitance to VSS on them in a copy of the
netlist. W3 puts 30 fF on each of X1, X2 and load_in and 150 fF on OUT,
and W4 puts 20 fF on each of the first three and 60 fF on OUT. The table
below gives the rows that move, at ss_hot, where the unity-gain frequency
is least, and at ff_cold, where it is greatest. The figure of W3 for
ugbw_cm_low at ss_hot is given to three decimals, because it lies within
5 kHz of the limit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Row
     - R2, ss_hot
     - W3, ss_hot
     - W4, ss_hot
     - R2, ff_cold
     - W3, ff_cold
     - W4, ff_cold
   * - ugbw (MHz)
     - 5.42
     - 5.09
     - 5.27
     - 8.28
     - 7.76
     - 8.05
   * - ugbw_cm_low (MHz)
     - 5.32
     - 4.997
     - 5.18
     - 8.24
     - 7.73
     - 8.01
   * - ugbw_cm_high (MHz)
     - 5.43
     - 5.09
     - 5.28
     - 8.27
     - 7.75
     - 8.04
   * - phase_margin (deg)
     - 58.88
     - 59.41
     - 58.80
     - 59.98
     - 60.46
     - 59.86

The unity-gain frequency at ss_hot is the row with least room. With the
wiring of W3 the frequency at VCM 0.30 V falls to 4.997 MHz, under the 5
MHz of the row, and with that of W4 it holds at 5.18 MHz. The layout was
therefore to keep its wiring to VSS and VDD near that of W4, with OUT
near 60 fF. In run E1 OUT carries 24.94 fF to VSS and VDD and each fold
node 11 to 14 fF, but the sums over every net lie between 74 and 107 fF,
as section 6.4 gives. Lisma architecture, section 7.5, lets the tail grow to
12 uA, which it now carries, and the pair's transconductance at 6 uA and
125 C sets the frequency with the 2 pF load.
The phase margin changes by less than 1 deg with either wiring. At
ff_hot_low the frequencies at VCM 0.30 V are 5.10 MHz in W3 and 5.29 MHz
in W4.

The primitive cells bring wiring of their own. Summing the extracted
capacitors of each net of mirror_n_cascode and mirror_p_cascode, from
``signoff extract signoff/primitives.toml mirror_n_cascode
mirror_p_cascode`` on commit ba6708c, gives 85.5 fF on X1 and 73.7 fF on
X2, the middle nodes of mirror_n_cascode, 92.5 fF on load_in (70.0 fF on
OUT1 and 22.5 fF on the PMOS cell's IN) and 66.2 fF on OUT (58.9 fF and
7.3 fF). That sum is a reading outside the project's checks, and it
counts coupling to every net, not only to VSS and VDD. Run W5 put those
figures on the four nets in a copy of the netlist, as runs W3 and W4 do,
and ran the ac and icmr benches at ss_hot and ff_cold on commit d145de5,
whose schematic is that of run R2. The table below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - R2, ss_hot
     - W5, ss_hot
     - R2, ff_cold
     - W5, ff_cold
   * - ugbw (MHz)
     - 5.42
     - 5.18
     - 8.28
     - 7.90
   * - ugbw_cm_low (MHz)
     - 5.32
     - 5.08
     - 8.24
     - 7.87
   * - phase_margin (deg)
     - 58.88
     - 56.47
     - 59.98
     - 57.40
   * - gain_cm_low (dB)
     - 61.52
     - 61.52
     - 67.91
     - 67.91

The two cascode cells alone therefore leave 80 kHz of room on
ugbw_cm_low at ss_hot and 1.5 deg on the phase margin, before the
block's own routing adds to them. After extraction run L1 gives
4.907 MHz and 55.69 deg there, as section 6.2 gives. mirror_n_cascode is
299.44 um long, and its middle and output tracks run 228 to 249 um of
that length, so shorter tracks need either shorter sinks, which cost gain
at the window's lower edge (sizing attempts F1 and F8), or a sink row
folded in two, which the cascode form does not draw yet.

11. Noise
=========

The stretch row input_noise is missed at seven corners, with 49.29 to
66.81 nV/rtHz in run R2. Run N2 gives each device's share at 10 kHz,
referred to INP. The table below gives them at ss_hot, where the noise
is greatest, and at tt, for one device of each symmetric pair.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - Flicker, ss_hot
     - Thermal, ss_hot
     - Flicker, tt
     - Thermal, tt
   * - M1 (and M2)
     - 17.52 nV/rtHz
     - 13.31 nV/rtHz
     - 16.25 nV/rtHz
     - 10.29 nV/rtHz
   * - M3 (and M4)
     - 25.30 nV/rtHz
     - 27.55 nV/rtHz
     - 24.30 nV/rtHz
     - 22.45 nV/rtHz
   * - M11 (and M12)
     - 15.69 nV/rtHz
     - 10.24 nV/rtHz
     - 13.82 nV/rtHz
     - 8.13 nV/rtHz

At ss_hot the channel thermal noise of the six devices alone comes to 45.6
nV/rtHz, and the flicker noise of the pair alone to 24.8 nV/rtHz, which
together already pass 50 nV/rtHz. The sinks give most of it. They work in
weak inversion so that M4 and M4C both stay saturated in the 0.30 V that
OUT leaves at VCM 0.30 V, and there their gm of about 1/(n UT) per unit of
current is greatest, so their thermal noise is greatest too. Sinks in
moderate inversion have less gm but less gate area, and attempt F8 gave
80.26 nV/rtHz with them, with the NCG stack of F9 unchanged, and lost the
gain at the window's lower edge. The three recorded attempts for this row
are F3, F7 and F8 of section 12. F7 gave the least noise, 61.38 nV/rtHz at
ss_hot, with sinks of 8 uA, and lost 8 deg of phase margin. After
extraction run L1 gives 49.25 to 66.83 nV/rtHz, within 0.1 % of run R2
at every corner, and the row stands in signoff/pending with the figure of
run L1.

12. Sizing attempts
===================

The starting sizes of the Lisma architecture, section 7.5, missed
gain_cm_low and ugbw at the hot corners and input_noise everywhere, so
the attempts below moved the sizes. The table gives each attempt's least
gain at VCM 0.30 V, least unity-gain frequency and least phase margin
over the benches that the attempt ran, its greatest input noise, and the
corner of each.

.. list-table::
   :header-rows: 1
   :widths: 7 33 12 12 12 12 12

   * - Run
     - Change
     - gain_cm_low (dB)
     - Least ugbw (MHz)
     - Least PM (deg)
     - Noise (nV/rtHz)
     - Outcome
   * - F1
     - the starting sizes of section 7.5, tail 10 uA, sinks 128/2 in 16
       fingers at 10 uA, cascodes 128/1 in 16, load 16/2 under 16/2, MNS
       24/2 in 3, MPS 4/2 in 1
     - 56.61, ff_hot_low
     - 4.70, ss_hot
     - 68.15, ss_cold
     - 109.57, ss_hot
     - M11 and M12 at -9 mV at ss_cold, VCM 0.45 V
   * - F2
     - F1 with the tail at 12 uA, the PMOS bias mirror in fingers of
       3.2/1
     - 57.89, ff_hot_low
     - 5.46, ss_hot
     - 63.06, ss_cold
     - 94.00, ss_hot
     - not taken
   * - F3
     - F2 with sinks 256/4 in 32 fingers, MNR 128/4 in 16, MNS 40/4 in
       5, cascodes 128/1 in 32, MNRC 64/1 in 16, MNSC 160/1 in 40, and
       the PMOS rows in fingers of 2/2 with MPS 2/2
     - 60.19, ff_hot
     - 5.34, ss_hot
     - 58.80, ss_cold
     - 69.24, ss_hot
     - not taken
   * - F4
     - F3 with sinks in 16 fingers of 16/4, cascodes in 16 fingers of
       8/1, MNS 64/4 in 4, MNSC 160/1 in 20
     - 59.99, ss_hot
     - 5.25, ss_hot
     - 57.20, ss_hot
     - 69.31, ss_hot
     - not taken
   * - F5
     - F4 with cascodes, MNRC and MNSC 2 um long, MNS 32/4 in 2
     - 61.68, ff_hot
     - 5.02, ss_hot
     - 50.58, ff_cold
     - 69.18, ss_hot
     - margin lost
   * - F6
     - F4 with the PMOS bias mirror in fingers of 8/1
     - 59.96, ss_hot
     - 5.27, ss_hot
     - 57.25, ss_hot
     - 69.33, ss_hot
     - not taken
   * - F7
     - F6 with sinks of 8 uA, M15 and M16 at 2 uA, MNR 64/4 in 4, M3
       and M4 256/4 in 16, MNS 32/4 in 2, MNRC 32/1 in 4, MNSC 128/1 in
       16, the load 12/1.5 as in section 3 with MPSC 12/1.5 in 8
     - 63.17, ff_hot
     - 5.00, ss_hot
     - 49.87, ss_hot
     - 61.38, ss_hot
     - margin lost
   * - F8
     - F9 with sinks in moderate inversion, MNR 20/4, M3 and M4 60/4,
       MNS 8/4
     - 47.15, ff_hot
     - 5.10, ss_hot
     - 65.83, ff_cold
     - 80.26, ss_hot
     - M4C at -9 mV at ff_hot_low
   * - F9
     - the sizes of section 3 in fingers of 16 um and 8 um, MNR 80/4 in
       5, M3 and M4 240/4 in 15, MNS 32/4 in 2, MNRC 40/1 in 5, M3C, M4C
       and MNSC 120/1 in 15
     - 61.79, ff_hot
     - 5.29, ss_hot
     - 58.09, ss_hot
     - 66.83, ss_hot
     - adopted
   * - F10
     - F9 with cascodes, MNRC and MNSC 1.5 um long
     - 62.98, ff_hot
     - 5.14, ss_hot
     - 53.25, ss_cold
     - 66.86, ss_hot
     - margin lost
   * - F11
     - F9 with the PMOS bias mirror in fingers of 16/1
     - 61.78, ff_hot
     - 5.30, ss_hot
     - 58.13, ss_hot
     - 66.83, ss_hot
     - not taken, section 7
   * - F12
     - F9 with the PMOS load and cascodes 8/1 in 8 fingers of 1/1, MPSC
       8/1 in 8, MPS 1/1
     - 61.78, ff_hot
     - 5.32, ss_hot
     - 60.38, ss_hot
     - 70.76, ss_hot
     - not taken

The tail of 12 uA raises the pair's gm, which the unity-gain frequency at
ss_hot needs. The gain at VCM 0.30 V is set by the 0.30 V that OUT leaves
for M4 and M4C at 125 C. Both devices are in weak inversion, where the
output conductance grows as the drain voltage nears a few thermal
voltages, so the gain follows the ratio of the pair's current to the
sink's current and the devices' length. The sinks of 9 uA under cascodes
of 3 uA raise that ratio from F4's 0.6 to 0.67, and F9 keeps a phase
margin of 58 deg, where F7's sinks of 8 uA and F10's longer cascodes
raise the gain further but take the margin under 55 deg. The load of
12/1.5 holds the mirror's poles high enough for that margin with less
noise and offset than F12's 8/1. The attempts F1 to F8 screened sizes on
fewer corners than run R2, as section 5 gives.

F9's sizes were drawn again in 10 um fingers at commit abbefeb, with MNS
at 30/4, because 16 um fingers put the mirror row of mirror_n_cascode past
the kit's latch-up distance of 15 um from a tap, rules LU.2 and LU.3, and
runs R2 and on were made on that schematic.

13. Rust netlist against the xschem netlist
===========================================

The generator writes the amplifier's netlist,
build/spice/folded_amp.spice, as one subcircuit for each primitive cell
and one for the block, with every dummy device that the layout draws.
The xschem netlist, build/xschem/folded_amp.spice, is netlisted from
xschem/folded_amp.sch, which holds no dummies. The comparison of Lisma
architecture, section 9.2, runs the ac bench on each netlist at tt,
ss_hot and ff_cold without mismatch, so the compared offset is the
systematic one, and then runs netgen on the flattened Rust netlist
against the xschem netlist, after the shorted dummies are dropped. The
table below gives the tolerance of each figure, the same as for
miller_amp. A relative tolerance is taken of the xschem figure.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Bench name
     - Tolerance
   * - DC loop gain
     - gain_db
     - 0.1 dB
   * - Unity-gain frequency
     - ugbw_mhz
     - 1 %
   * - Phase margin
     - pm_deg
     - 0.5 deg
   * - Supply current
     - idd_ua
     - 1 %
   * - Systematic offset
     - offset_mv
     - 0.05 mV
   * - PSRR at 1 kHz
     - psrr_db
     - 0.5 dB

``make compare`` on commit 153f144 compares miller_amp alone, so the
comparison of folded_amp is not run yet. The table below holds its
figures, each netlist's figure at each corner, and every cell whose run
has not been made reads not run yet.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Figure
     - Corner
     - Rust netlist
     - xschem netlist
     - Difference
     - Tolerance
   * - gain_db
     - tt
     - not run yet
     - not run yet
     - not run yet
     - 0.1 dB
   * - gain_db
     - ss_hot
     - not run yet
     - not run yet
     - not run yet
     - 0.1 dB
   * - gain_db
     - ff_cold
     - not run yet
     - not run yet
     - not run yet
     - 0.1 dB
   * - ugbw_mhz
     - tt
     - not run yet
     - not run yet
     - not run yet
     - 1 %
   * - ugbw_mhz
     - ss_hot
     - not run yet
     - not run yet
     - not run yet
     - 1 %
   * - ugbw_mhz
     - ff_cold
     - not run yet
     - not run yet
     - not run yet
     - 1 %
   * - pm_deg
     - tt
     - not run yet
     - not run yet
     - not run yet
     - 0.5 deg
   * - pm_deg
     - ss_hot
     - not run yet
     - not run yet
     - not run yet
     - 0.5 deg
   * - pm_deg
     - ff_cold
     - not run yet
     - not run yet
     - not run yet
     - 0.5 deg
   * - idd_ua
     - tt
     - not run yet
     - not run yet
     - not run yet
     - 1 %
   * - idd_ua
     - ss_hot
     - not run yet
     - not run yet
     - not run yet
     - 1 %
   * - idd_ua
     - ff_cold
     - not run yet
     - not run yet
     - not run yet
     - 1 %
   * - offset_mv
     - tt
     - not run yet
     - not run yet
     - not run yet
     - 0.05 mV
   * - offset_mv
     - ss_hot
     - not run yet
     - not run yet
     - not run yet
     - 0.05 mV
   * - offset_mv
     - ff_cold
     - not run yet
     - not run yet
     - not run yet
     - 0.05 mV
   * - psrr_db
     - tt
     - not run yet
     - not run yet
     - not run yet
     - 0.5 dB
   * - psrr_db
     - ss_hot
     - not run yet
     - not run yet
     - not run yet
     - 0.5 dB
   * - psrr_db
     - ff_cold
     - not run yet
     - not run yet
     - not run yet
     - 0.5 dB

The count of devices that the flat Rust netlist keeps and drops, and
netgen's result on the two netlists, are not run yet either.

14. Planted faults
==================

Lisma architecture, section 8.5, gives the folded amplifier two faults
of its own, each of which must turn a passing check into a failing one,
and the guard-ring check judges the cell as it judges every other MOS
cell. The table below names each fault with the check that it must fail
and its result. signoff/folded.toml on commit 153f144 holds no fault
entry, so neither folded fault is run yet.

.. list-table::
   :header-rows: 1
   :widths: 22 40 20 18

   * - Fault
     - Patch
     - Must fail
     - Result
   * - removed mirror finger, folded
     - the cascode mirror generator drops one output finger of the PMOS
       load mirror_p_cascode, in both its rows and in both writers
     - lvs of folded_amp, against the xschem netlist
     - not run yet
   * - changed device, folded
     - the generator alone draws one folded device at another length,
       and the schematic keeps its length
     - the comparison of section 13 on folded_amp
     - not run yet
   * - deleted guard-ring segment
     - the guard-ring generator omits one side, as the fault of the
       primitives configuration does
     - the guard-ring check
     - caught in run S2 of the datasheet Lisma primitive cells

The deleted guard-ring segment is a fault of the primitives
configuration. ``make check`` runs the same check on every built MOS
cell, folded_amp among them, and run K1 passes folded_amp's 90 devices,
as section 4.1 gives. The halved Miller cap has no counterpart here,
because the only compensation of folded_amp is the bench's 2 pF load.
The run of each folded fault, with the checks that it fails and the text
that it reports, is not run yet.

15. Both amplifiers side by side
================================

The table below sets each row's worst figure of folded_amp after
extraction in run L1 beside that of miller_amp in run L2, the sign-off
of miller_amp after extraction on commit 94af833 (datasheet Lisma
miller_amp: two-stage Miller error amplifier, section 7). Both columns
are taken on the extracted netlist. Each offset is the end of the
three-sigma band farther from zero, over the eight corners for miller_amp
and at tt alone for folded_amp. In miller_amp every row but input_noise,
cmrr and area is binding, and in folded_amp supply_current alone is
binding.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 12 17 12 9

   * - Row
     - Limit
     - miller_amp, L2, extracted
     - Corner
     - folded_amp, L1, extracted
     - Corner
     - Result
   * - dc_gain
     - at least 60 dB
     - 79.76 dB
     - ff_hot_low
     - 66.41 dB
     - ss_hot
     - both met
   * - ugbw
     - at least 5 MHz
     - 6.10 MHz
     - ss_hot
     - 4.998 MHz
     - ss_hot
     - folded_amp missed
   * - phase_margin
     - at least 55 deg
     - 60.92 deg
     - ff_cold
     - 55.69 deg
     - ss_hot
     - both met
   * - supply_current
     - at most 100 uA
     - 82.98 uA
     - ff_hot
     - 40.64 uA
     - ff_hot
     - both met
   * - psrr
     - at least 50 dB
     - 66.87 dB
     - ss_cold
     - 68.71 dB
     - ss_cold
     - both met
   * - gain_cm_low
     - at least 60 dB
     - 76.22 dB
     - ff_hot_low
     - 61.20 dB
     - ff_hot
     - both met
   * - gain_cm_high
     - at least 60 dB
     - 80.91 dB
     - ff_hot_low
     - 67.21 dB
     - ss_hot
     - both met
   * - ugbw_cm_low
     - at least 5 MHz
     - 6.08 MHz
     - ss_hot
     - 4.907 MHz
     - ss_hot
     - folded_amp missed
   * - ugbw_cm_high
     - at least 5 MHz
     - 6.09 MHz
     - ss_hot
     - 5.001 MHz
     - ss_hot
     - both met
   * - psrr_cm_high
     - at least 50 dB
     - 55.51 dB
     - ss_cold
     - 63.86 dB
     - ss_cold
     - both met
   * - offset
     - -6 to 6 mV
     - -4.21 mV
     - ff_hot_low
     - 4.69 mV
     - tt
     - both met
   * - input_noise
     - at most 50 nV/rtHz
     - 88.88 nV/rtHz
     - ss_hot
     - 66.83 nV/rtHz
     - ss_hot
     - both missed
   * - cmrr
     - at least 70 dB
     - 66.29 dB
     - ss_cold
     - 97.50 dB
     - ss_cold
     - miller_amp missed
   * - area
     - at most 5000 um2
     - 4866.2 um2
     - bounding box
     - 19350.51 um2
     - bounding box
     - folded_amp missed

folded_amp draws half the supply current of miller_amp, 40.64 uA against
82.98 uA at ff_hot, and its common-mode rejection is 31 dB higher at
ss_cold. miller_amp has 13 to 15 dB more gain, 1.1 to 1.2 MHz more
unity-gain frequency at ss_hot and 5.23 deg more phase margin at the
worst corner of each, and it is a quarter of folded_amp's area. Both miss
input_noise, miller_amp by 38.88 nV/rtHz and folded_amp by
16.83 nV/rtHz.

16. Benches
===========

The ac, icmr and noise benches of folded_amp are benches/folded_ac.sp,
benches/folded_icmr.sp and benches/folded_noise.sp. Each holds its title
line and the instance of folded_amp, and includes benches/ac.inc,
benches/icmr.inc or benches/noise.inc, which miller_amp's benches include
too. The follower, its sources, its probe and its analyses are therefore
those of the datasheet Lisma miller_amp: two-stage Miller error
amplifier, section 15. The four benches below are read by no row, so
``signoff run`` notes them as not run. The first three run with
``signoff sim signoff/folded.toml BENCH --schematic``, because they read
device vectors or inner nets of the schematic netlist. The bode bench,
benches/folded_bode.sp, includes benches/bode.inc, which miller_amp's
bode bench includes too, and ``make bode`` runs it on the extracted
netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Bench
     - Analyses
     - Figures
   * - saturation
     - op of the follower with INP at 0.30 V and at 0.45 V
     - margin_DEVICE_low_mv and margin_DEVICE_high_mv for M1, M2, M5, M3,
       M4, M3C, M4C, M11, M12, M11C and M12C
   * - noise_parts
     - ``noise`` of the follower at 10 kHz with each device's
       contributions
     - vn_nv, noise_DEVICE_flicker_nv and noise_DEVICE_thermal_nv for M1,
       M2, M3, M4, M11 and M12
   * - startup
     - op at the full supply, then a transient from a 10 us supply ramp
     - out_op_v, ncg_op_v, pcg_op_v, out_50us_v, ncg_50us_v, pcg_50us_v
   * - bode
     - the probe's two AC runs at 0.40 V, and the loop gain's frequency,
       magnitude in dB and phase in degrees written to loop_gain.txt in
       the run's folder by ``wrdata``
     - gain_db, ugbw_mhz, pm_deg

17. Open items
==============

Run L1 ends in SIGNOFF PASS after extraction, and the binding row
supply_current holds at every corner, so no folded: row is left in
signoff/pending. Four stretch rows are missed after extraction and stand
there as stretch:folded rows with the figures of run L1. ugbw and
ugbw_cm_low miss at ss_hot by 2.4 kHz and 93 kHz through the wiring of
the sinks' tracks, as section 6.2 gives, and area misses by 14350.51 um2
through the sink row, as section 4.4 gives. No attempt on these three
rows has been run after extraction, so none of them is shown out of
reach. input_noise is missed at seven corners, with its analysis in
section 11 and the three recorded attempts F3, F7 and F8 of section 12.

The saturation margins of section 8, the start-up of section 9 and the
noise sources of section 11 are taken at schematic level alone, because
their benches read the schematic netlist. The comparison of section 13,
the two folded faults of section 14 and the wiring reader's figures of
section 6.4 are not run yet.
