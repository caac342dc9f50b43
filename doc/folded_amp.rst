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
interface of miller_amp. It compares the divided output on INP with the
reference on INN, the sides that the loop's sign sets in the Lisma
architecture, section 7.9, and drives a 2 pF load. It has one stage. The
PMOS input pair M1 and M2 is a cell of its own, diffpair_p_folded, wider
and shorter than the pair of miller_amp, and its nwell is tied to its
common source, the net tail. The pair's drains X1 and X2 fold into the
sources of the NMOS cascodes M3C and M4C, which sit on the current sinks
M3 and M4. A wide-swing PMOS cascode mirror, M11 and M11C on the diode
side, load_in, and M12 and M12C on the output side, turns the two branches
into one output. The 2 pF load is the only compensation, so the cell holds
no capacitor.

IBIAS sinks 5 uA into the NMOS diode M9. M10 copies that current into the
PMOS diode M8, and M13 pulls a copy of it out of the PMOS bias stack of
PCG. M8 feeds the tail M5 with 13 uA, the NMOS bias stack of NCG with
5 uA through M15 and the reference of the NMOS cascode mirror, nref, with
4 uA through M16. The sinks carry 20/8 times the reference, 10 uA each.
Each pair device carries 6.5 uA, so each cascode and each load device
carries 3.5 uA. The amplifier draws 44.0 uA from VDD by design, with the
bias branch included. These are the sizes of sizing attempt F14, which
section 12 records.

Each cascode gate comes from a bias stack that one current sets. The
stack of NCG is the diode MNSC, an nfet_01v8_lvt in the cascodes'
fingers, over MNS, an nfet_01v8 in fingers of the sinks whose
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
     - non-inverting input, the divider side, from a low-impedance source
       for the margin rows
   * - INN
     - input
     - inverting input, the reference side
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
     - 104 / 1
     - 13
     - 8
     - 13 uA
     - tail
   * - M15
     - pfet_01v8
     - 40 / 1
     - 5
     - 8
     - 5 uA
     - feed of the NCG stack
   * - M16
     - pfet_01v8
     - 32 / 1
     - 4
     - 8
     - 4 uA
     - feed of nref
   * - M1, M2
     - pfet_01v8
     - 120 / 0.7 each
     - 12 each
     - 10
     - 6.5 uA
     - input pair
   * - MNR
     - nfet_01v8
     - 80 / 4
     - 8
     - 10
     - 4 uA
     - reference of the NMOS cascode mirror
   * - M3, M4
     - nfet_01v8
     - 200 / 4 each
     - 20 each
     - 10
     - 10 uA
     - current sinks at the fold
   * - MNRC
     - nfet_01v8_lvt
     - 40 / 1
     - 8
     - 5
     - 4 uA
     - cascode of the reference
   * - M3C, M4C
     - nfet_01v8_lvt
     - 100 / 1 each
     - 20 each
     - 5
     - 3.5 uA
     - NMOS cascodes
   * - MNSC
     - nfet_01v8_lvt
     - 120 / 1
     - 24
     - 5
     - 5 uA
     - diode of the NCG stack
   * - MNS
     - nfet_01v8
     - 40 / 4
     - 4
     - 10
     - 5 uA
     - triode device of the NCG stack
   * - M11, M12
     - pfet_01v8
     - 12 / 1.5 each
     - 8 each
     - 1.5
     - 3.5 uA
     - PMOS load
   * - M11C, M12C
     - pfet_01v8
     - 12 / 1.5 each
     - 8 each
     - 1.5
     - 3.5 uA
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
section 7.5, in the pair of 120/0.7, the tail of 13 uA, the sinks of 10
uA and their length of 4 um, and the load of 12/1.5. Section 12 records
the attempts behind them. Every finger count of the NMOS cascode mirror,
8, 20, 20, 4 and 24, is divisible by 4, so that its generator can draw
the sinks in two or four row pairs. The NMOS mirror row and the cascodes
over it are drawn in fingers of 10 um and 5 um, because fingers of 16 um
put the mirror row of mirror_n_cascode past the kit's latch-up distance
of 15 um from a tap, rules LU.2 and LU.3. MNS is 40/4 in four fingers of
the sinks' 10 um, half the reference's W/L of 80/4. It carries 5 uA,
1.25 uA a finger against the 1 uA a finger of the 30/4 at 3 uA of
attempt F13, which holds the sinks' drains a little higher, as section
12 gives. MPS is an eighth of the PMOS unit's W/L, because the third
left M11 and M12 at the edge of saturation, as section 12 gives, and the
PMOS side has headroom to spare. MNSC carries 5 uA in 24 fingers, 1.19
times the current density of M3C and M4C at 3.5 uA in 20, and MPSC
carries 5 uA in 13 fingers against 3.5 uA in 8 of M11C and M12C. MNSC
keeps the 24 fingers of attempt F13, because 28 fingers, at the
cascodes' current density, would end the sinks' OUT2 track short of the
load's OUT track in the floorplan of F13, with the sinks in one row
pair. Both sizes give the same rows within 0.02 dB and 0.01 deg in run
E5, as E5l and E5q of section 12.1.

The schematic gives the four NMOS cascodes M3C, M4C, MNRC and MNSC the
drain and source areas and perimeters that the layout draws, as the
instance parameters ad, as, pd and ps. The cascode row of
mirror_n_cascode is split (datasheet Lisma primitive cells, section 5.6),
so every finger of M3C, M4C and MNRC has a drain of its own, where the
kit's symbol formula takes two fingers to share each drain. The stack's
diode MNSC is one island of 24 fingers with 13 drain regions on NCG and
12 source regions. Every region is 5 um by 0.29 um, 1.45 um2 with a
perimeter of 10.58 um. The table below gives the drawn figures of
commit aded1f5 beside those of the kit's formula, ad = int((nf + 1)/2)
W/nf 0.29 and as = int((nf + 2)/2) W/nf 0.29, with the perimeters
taken alike. Section 13 gives the reason for the annotation.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Device
     - Fingers
     - ad, as drawn (um2)
     - pd, ps drawn (um)
     - ad, as by formula (um2)
     - pd, ps by formula (um)
   * - M3C, M4C
     - 20 each
     - 29, 14.5
     - 211.6, 105.8
     - 14.5, 15.95
     - 105.8, 116.38
   * - MNRC
     - 8
     - 11.6, 5.8
     - 84.64, 42.32
     - 5.8, 7.25
     - 42.32, 52.9
   * - MNSC
     - 24
     - 18.85, 17.4
     - 137.54, 126.96
     - 17.4, 18.85
     - 126.96, 137.54

The other devices keep the kit's formula.

4. Layout
=========

4.1 Floorplan
-------------

The generator src/block/folded.rs builds folded_amp from five primitive
instances, each a GDS subcell of its own, and routes them. The cell is
180.12 um wide and 69.15 um tall in run G3, as its LEF view is, and run
L5 measures its area at 12455 um2. The lower band sits on the VSS rail
along the bottom edge, with the IBIAS mirror at the left edge next to the
IBIAS port and the cascode sinks beside it. The sinks are drawn in two
row pairs, each a mirror row under its cascode row, with a tap strap and
a met1 rail between the pairs, and the NCG stack sits whole in the bottom
pair at its right end. They are 157.32 um long and set the width of the
cell. Above the lower band a channel 4 um high carries the bias lines
pbias and PCG, which pass under the pair. The upper band holds the input
pair in one row in its own well 8 um from the left edge, where the input
ports are, the PMOS bias mirror 12 um right of the pair, and the PMOS
cascode load at the right edge. The bias mirror and the load sit under
the VDD rail along the top edge, and the tops of the pair, the bias
mirror and the load lie on one line.

The two bands are now of about the same width. The lower band spans the
full 180.12 um, and the pair, the bias mirror and the load with their
gaps span 156.96 um from the left edge, 8.00 um to the pair, 30.90 um of
pair, 12.00 um of well gap, 41.00 um of bias mirror, the least gap of
1.00 um and 64.06 um of load. The load sits at the right edge, so
24.16 um lie free between the bias mirror and the load, where the
floorplan of F13 left 156.14 um. The pair in one row is 16.05 um tall,
close to the 14.01 um of the bias mirror, where the pair of F14 in two
rows made the cell 14.12 um taller in attempt A1 of section 4.4. Left of
the sinks, bias_n is 7.30 um tall under a space of 21.80 by 39.80 um
that holds only the risers of pbias and PCG.

The picture below shows the built layout in the kit's KLayout layer
colours. Only the cell's own port labels are drawn.

.. figure:: folded_amp_layout.png
   :alt: Layout of folded_amp, the sinks in two row pairs on the VSS rail and the pair, the bias mirror and the load under the VDD rail
   :width: 100%

   Layout of folded_amp from the built GDS in run P3.

Run P3 is ``make picture PICTURE_CELL=folded_amp PICTURE_WIDTH=1200`` on
commit 95ea3e2. It writes doc/folded_amp_layout.png, 1200 by 515 pixels
and 46693 bytes, with doc/layout_picture.py. The PNG text chunk named
Description records the command, with the default
PICTURE_PNG=doc/folded_amp_layout.png written out, and the commit.

The table below gives each instance with its place, the lower left corner
of its placed outline and its size, as run G3 reads them from the built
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
     - lower band, left edge, next to the IBIAS port
     - 0, 1.00
     - 21.80 x 7.30
   * - sinks
     - mirror_n_cascode
     - MNR, M3, M4 under MNRC, M3C, M4C in two row pairs, and MNSC over
       MNS in the bottom pair
     - lower band, from bias_n to the right edge
     - 22.80, 1.00
     - 157.32 x 47.10
   * - pair
     - diffpair_p_folded
     - M1, M2
     - upper band, 8 um from the left edge, between the input ports and
       bias_p
     - 8.00, 52.10
     - 30.90 x 16.05
   * - bias_p
     - mirror_p_folded_bias
     - M8, M5, M15, M16
     - upper band under the VDD rail, 12 um right of the pair
     - 50.90, 54.14
     - 41.00 x 14.01
   * - load
     - mirror_p_cascode
     - M11, M12 under M11C, M12C, and MPSC over MPS
     - upper band under the VDD rail, at the right edge
     - 116.06, 57.36
     - 64.06 x 10.79

Every MOS primitive keeps its own guard ring. In run K3 the guard-ring
check finds 89 MOS devices in the cell, each inside a closed ring. The 65
NMOS devices lie in P+ rings on VSS, the pair's one row counts as one
device in its N+ ring on tail, which the check names by the labels S and
OUT1 of that net, and the other 23 PMOS devices lie in N+ rings on VDD,
so VSS is the only net that taps the substrate. The pair's nwell is on
tail, and in run G3 it lies 12.00 um from the bias mirror's well against
the 1.27 um of nwell.2a.

4.2 Routing
-----------

Routes run on met2 and met3 between the instances, with met2 along the
cell and met3 across it. The table below gives the path of each net
between the instances, with the length of each top-level wire as run G3
reads it from the built GDS, via pads included. Each x is measured from
the cell's left edge.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Net
     - Path
   * - VDD
     - met1 over the top ring sides of bias_p and the load, and a met2
       rail above them from x = 50.90 um to the right edge, joined by
       via1, which is the port at the top edge
   * - VSS
     - met1 over the bottom ring sides of the lower band, and a met2 rail
       under it along the whole width, joined by via1, which is the port
       at the bottom edge
   * - IBIAS
     - met2 from the input track of bias_n to the port at the left edge,
       5.94 um
   * - pbias
     - a met3 riser of 42.44 um at x = 6.70 um from the first output of
       bias_n up to the channel, met2 along the channel for 51.36 um
       under the pair, and a met3 riser of 16.92 um at x = 57.68 um up to
       the input track of bias_p
   * - PCG
     - a met3 riser of 42.31 um at x = 10.90 um from the second output of
       bias_n up to the channel, met2 along the channel for 144.95 um
       under the pair, bias_p and the load, and a met3 riser of 18.04 um at
       x = 155.47 um up to the CG track of the load
   * - INP, INN
     - met2 from the centres of the pair's gate columns to the ports at
       the left edge, 9.91 um each, crossing no other route of the cell
   * - tail
     - met2 of 17.63 um along the track of the pair's S column to a met3
       drop of 1.57 um at x = 55.10 um onto the first output track of
       bias_p
   * - X1
     - met2 of 3.12 um along the track of the pair's D1 column to a met3
       drop of 51.57 um at x = 39.58 um, straight onto the MIDDLE1 track
       of the sinks
   * - X2
     - met2 of 3.64 um along the track of the pair's D2 column to a met3
       drop of 51.57 um at x = 40.60 um, straight onto the MIDDLE2 track
       of the sinks
   * - nref
     - a met3 drop of 45.40 um at x = 77.39 um from the third output track
       of bias_p straight onto the IN track of the sinks
   * - NCG
     - a met3 drop of 13.91 um at x = 62.84 um from the second output
       track of bias_p, met2 of 104.85 um just above the channel, under
       bias_p and the load, and a met3 drop of 29.47 um at
       x = 167.31 um onto the CG track of the sinks
   * - load_in
     - a met3 drop of 43.60 um at x = 117.66 um from the IN track of the
       load straight onto the OUT1 track of the sinks
   * - OUT
     - a met3 drop of 43.60 um at x = 124.70 um from the OUT track of the
       load straight onto the OUT2 track of the sinks, and met2 of
       55.62 um from the drop to the port at the right edge

A pair in one row draws its drain, source and gate columns one via pad
long, so the pair's column has room for one via1 alone. The routes of
X1, X2 and tail therefore leave each column along the column's own met2
track, at the height of its via1, and the input lines land on the centre
of each gate column, as the functions leave_column and landing_range of
the generator draw them.

The middle nodes of the two cascode cells, ncg_middle, nref_middle,
pcg_middle, load_middle and out_middle in the extracted netlist, stay
inside their cells, and the block routes none of them. Inside the sinks
the drops land on the tracks of the bottom pair, and met1 columns beside
the rows join each track to the same track of the upper pair. The table
below gives the length of each track in each pair and of its column,
and their sum, for the tracks that a fold node, load_in or OUT
lands on, in the LEF view of mirror_n_cascode at commit 95ea3e2, where
the pins lie on the bottom pair and the upper pair's tracks and the
columns are obstructions.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Net
     - Track
     - Each pair (um)
     - Column (um)
     - Inside the sinks (um)
   * - X1
     - MIDDLE1
     - 112.305
     - 23.54
     - 248.15
   * - X2
     - MIDDLE2
     - 103.765
     - 23.54
     - 231.07
   * - load_in
     - OUT1
     - 144.515
     - 23.54
     - 312.57
   * - OUT
     - OUT2
     - 135.975
     - 23.54
     - 295.49

Each of these nets thus carries 231 to 313 um of track inside the cell,
against 224 to 245 um in the one pair of F13, and a drop of 44 to 52 um
outside it.

The six ports are pins on met2 at the cell's edge, labelled in the top
cell, in the order of section 2. The generator also writes the Rust
netlist build/spice/folded_amp.spice, in which the amplifier
instantiates the five primitive subcircuits with their dummies, and the
LEF view lef/folded_amp.lef.

4.3 Primitive cells
-------------------

The table below gives the parameters of each instance's cell in the form
of cells.toml, with w and l the width and length of one finger in um,
fingers the fingers of one unit of the ratio or of one side of the pair,
and rows the rows of the pair or the row pairs of the cascode mirror,
and the size of each cell's LEF view at commit 95ea3e2. The views that
run G3 writes equal them.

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
     - 21.80 x 7.30
   * - bias_p
     - mirror_p_folded_bias
     - device pfet_01v8, w 8.0, l 1.0, fingers 1, ratio [5, 13, 5, 4],
       dummies 1
     - 41.00 x 14.01
   * - pair
     - diffpair_p_folded
     - device pfet_01v8, w 10.0, l 0.7, fingers 12, rows 1, dummies 1
     - 30.90 x 16.05
   * - sinks
     - mirror_n_cascode
     - device nfet_01v8, w 10.0, l 4.0, fingers 1, ratio [8, 20, 20],
       rows 2, dummies 1, cascode_device nfet_01v8_lvt, cascode_w 5.0,
       cascode_l 1.0, stack_lower_fingers 4, stack_diode_fingers 24
     - 157.32 x 47.10
   * - load
     - mirror_p_cascode
     - device pfet_01v8, w 1.5, l 1.5, fingers 8, ratio [1, 1],
       dummies 1, cascode_device pfet_01v8, cascode_w 1.5,
       cascode_l 1.5, stack_lower_fingers 1, stack_diode_fingers 13
     - 64.06 x 10.79

The devices of section 3 hold 2951.5 um2 of gate together, 2080 um2 of
it in the mirror rows of mirror_n_cascode, which are 52 fingers 10 um
wide and 4 um long, 26 in each pair.

4.4 Area
--------

The stretch row area is missed. Run L5 measures the bounding box of
folded_amp, guard rings included, at 12455 um2 against at most 5000 um2.
That is 35 % less than the 19092.90 um2 of run L2 on sizing attempt F13,
and 27 % less than the 17155.08 um2 of run L4 on F14 in the floorplan of
F13, where mirror_n_cascode was 262.88 um long in one row pair. The
table below gives the recorded attempts on the row, each with the size
and area it reached and how it was made.

.. list-table::
   :header-rows: 1
   :widths: 7 33 18 24 18

   * - Attempt
     - Change
     - Result
     - How it was made
     - Outcome
   * - A1
     - sinks in two row pairs, with the pair of F14 in two rows and the
       pair 30 um from the left edge
     - 180.12 x 83.27 um, 14999 um2
     - ``make cells`` in a working tree of commit 741d892 with
       ``rows = 2`` added to mirror_n_cascode, no sign-off run
     - not taken, the pair in two rows is taller than the bias mirror
       and the load
   * - A2
     - A1 with the pair in one row, 8 um from the left edge
     - 180.12 x 69.15 um, 12455 um2
     - run L5, SIGNOFF PASS
     - adopted
   * - A3
     - sinks in four row pairs
     - sinks 103.04 x 93.54 um, 9638.4 um2, block refused
     - ``target/release/lisma build --cells FILE --out DIR folded_amp
       mirror_n_cascode`` on the code of commit 95ea3e2, with rows = 4
       in FILE
     - not taken
   * - F15
     - sinks at half the length and half the width, section 12.2
     - sinks 75.04 x 47.10 um in two row pairs and 102.32 x 23.88 um in
       one, block refused both
     - the command of A3, with the sizes of F15 in FILE
     - not taken, gain_cm_low missed on the schematic

Four row pairs make the sink cell larger than two, 9638.4 against
7409.8 um2, because each pair carries its own tracks, strap and rail.
They also make it 103.04 um long, so the lower band ends at 125.84 um,
short of the 156.96 um that the upper band needs, and the block refuses
the cell with "floorplan: the
bias mirror and the load overlap in the upper band". The sinks of F15
are refused with the same message for the same reason, in two row pairs
and in one.

The upper band of pair, bias mirror and load is 156.96 um wide and
16.05 um high, so it now sets the cell's least width. Together with the
channel of 4 um and the two rails of 1 um it takes about 3460 um2 at
that width, which leaves about 1540 um2, a lower band about 9.8 um
high, within the 5000 um2 of the row. The mirror rows of the sinks alone
hold 2080 um2 of gate at the sizes of F14. Even the sinks of F15 in one
row pair, 23.88 um high, would give a cell of about 157 by 46 um, about
7200 um2, if the floorplan accepted a lower band narrower than the upper
one.
These two figures are estimates from the widths and heights of run G3
and of attempt F15's sink cell, and no such cell was built.

The gate of the mirror rows is what the window's lower edge needs.
Sizing attempts F1 and F8 of section 12 show that shorter or narrower
sinks lose gain at VCM 0.30 V, and F15 at half the length misses
gain_cm_low on the schematic. With the upper band's cells as they are,
the cell cannot reach 5000 um2 without sizes that lose gain_cm_low. The
row therefore stays unmet, with its best figure of 12455 um2 in run L5
and the attempts A1 to A3 and F15 recorded above.

5. Runs that made the figures
=============================

Every figure of folded_amp in sections 4 to 15 names one of the runs
below. The runs of the present layout come first. Runs L5, T2 and P3 were
made on commit 95ea3e2, and runs G3, K3, W7, C2 and B3 on commit c429990,
which adds only the layout picture of run P3 to it, so both commits draw
one layout. Runs G3, K3, W7, C2 and B3 ran under ``taskset -c 0-3``. CORNERS
stands for the eight corners of the Lisma architecture, section 8.2.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - What it gives
   * - L5
     - ``signoff run signoff/folded.toml``
     - The lock, drc in the kit's KLayout deck and in Magic, lvs of the
       extracted layout against the xschem netlist, pex, lef and rebuilt,
       every row on the extracted netlist at the eight corners with the
       offset over 40 fixed-seed mismatch samples at tt, and the two
       faults of section 14, both caught. The run ended in SIGNOFF PASS.
   * - T2
     - ``signoff sim signoff/folded.toml tail --corner CORNERS --samples
       0``, which extracts the layout itself
     - The tail's margin from the replica on the extracted netlist, in
       section 8.
   * - P3
     - ``make picture PICTURE_CELL=folded_amp PICTURE_WIDTH=1200``
     - The layout picture of section 4.1, drawn from the built GDS by
       doc/layout_picture.py.
   * - G3
     - ``make cells``, which runs ``target/release/lisma build``, then
       KLayout's Python module on build/gds/folded_amp.gds, made outside
       the project's checks
     - The places and sizes of the instances, the lengths and places of
       the routes and the distance between the wells in section 4.
   * - K3
     - ``checks/guard_ring.py build/gds/folded_amp.gds`` under
       $PYTHON_EXE on the GDS of run G3, the check that ``make check``
       runs on every MOS cell
     - The guard rings of section 4.1.
   * - W7
     - ``make wiring-read``
     - The wiring reader's figures of folded_amp in section 6.4, with
       wiring PASS.
   * - C2
     - ``make compare COMPARE_CELLS=folded_amp``
     - The comparison of section 13, with compare PASS.
   * - B3
     - ``make bode BODE_CELL=folded_amp BODE_CONFIG=folded``
     - The bode bench at tt and at ff_cold on the extracted netlist, and
       the Bode plot of section 6.3, drawn from its files by
       doc/bode_plot.py.
   * - A1
     - ``make cells`` in a working tree of commit 741d892 with ``rows =
       2`` added to mirror_n_cascode in cells.toml, without a sign-off
       run
     - The size of folded_amp with the sinks in two row pairs and the
       pair in two rows, in section 4.4.
   * - A3
     - ``target/release/lisma build --cells FILE --out DIR folded_amp
       mirror_n_cascode`` on the code of commit 95ea3e2, with FILE a copy
       of cells.toml with rows = 4 in mirror_n_cascode, and again with
       the sizes of F15 in two row pairs and in one
     - The sink cells of attempts A3 and F15 and the block's refusal of
       each, in section 4.4.

The runs of sizing attempt F14 below were made on commit e4eb554, which
holds the sizes of F14 from commit aded1f5 and the tail bench from commit
a8c15ee. Runs L4 and T1 drew F14 in the floorplan of F13, and runs L5
and T2 of the present layout replace them.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - What it gives
   * - L4
     - ``signoff run signoff/folded.toml``
     - The checks of run L5 on the layout of F14 in the floorplan of
       F13, with 17155.08 um2 of area. The run ended in SIGNOFF PASS.
       Replaced by run L5.
   * - R4
     - ``signoff sim signoff/folded.toml ac icmr noise --schematic
       --corner CORNERS --samples 0``, and the ac bench at tt with
       ``--samples 40``
     - Every row of F14 on the schematic at the eight corners, and the
       offset over 40 fixed-seed mismatch samples at tt.
   * - S4
     - ``signoff sim signoff/folded.toml saturation tail --schematic
       --corner CORNERS --samples 0``
     - The saturation margins of section 8, with the tail's margin from
       M5 itself and from its replica.
   * - T1
     - ``signoff sim signoff/folded.toml tail --corner CORNERS --samples
       0``, which extracts the layout itself
     - The tail's margin from the replica on the extracted netlist of
       the floorplan of F13. Replaced by run T2.
   * - U4
     - ``signoff sim signoff/folded.toml startup --schematic --corner
       tt,ss_cold,ff_hot --samples 0``
     - The start-up of section 9.
   * - N4
     - ``signoff sim signoff/folded.toml noise_parts --schematic --corner
       tt,ss_hot --samples 0``
     - The sources of the input noise of F14 in section 11.
   * - V1
     - ``signoff run signoff/primitives.toml --only drc,lvs``
     - drc and lvs of the 22 primitive cells, diffpair_p_folded among
       them, all passed. The run ends in SIGNOFF PARTIAL, as --only
       leaves the other checks out.
   * - E5
     - ``signoff sim signoff/folded.toml ac icmr noise saturation
       --schematic --corner tt,ss_hot,ss_cold,ff_hot,ff_hot_low --samples
       0 -D netlist_folder=FOLDER``, with FOLDER holding a copy of the
       xschem netlist with the sizes of section 12 and the capacitors to
       VSS of the study E1 to E4, 107 fF on X1, 96 fF on X2, 96 fF on
       load_in and 74 fF on OUT
     - The screening of the pair and of the sinks in section 12.
   * - F15
     - ``signoff sim signoff/folded.toml ac icmr noise saturation
       --schematic --corner CORNERS --samples 0 -D netlist_folder=FOLDER``
       and the ac bench at tt with ``--samples 40``, with FOLDER holding a
       copy of the xschem netlist with MNR 40/2, M3 and M4 100/2 and MNS
       20/2, all in fingers of 5 um
     - The area attempt F15 of section 12.

The runs below were made on sizing attempt F13, the sizes before F14, and
their figures are history. Runs L2, B2, P2, W6, C1, G2 and K2 are
replaced by runs L5, B3, P3, W7, C2, G3 and K3 of the present layout.
Run L2 was made on commit b48ec70, the Bode run B2 and the picture run
P2 on commit c95626b, and runs R3, S3, U3, N3, W6, C1, G2 and K2 on
commit 633a2f5. The three
commits hold the same cells.toml and the same generator, so they draw one
layout, and commit 633a2f5 changes only the schematic's diffusion figures
of section 3, which LVS does not compare and the extracted netlist does
not read. The schematic runs R3, S3, U3 and N3 simulate the schematic of
commit 633a2f5 with those figures.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - What it gives
   * - L2
     - ``signoff run signoff/folded.toml``
     - The lock, drc in the kit's KLayout deck and in Magic, lvs of the
       extracted layout against the xschem netlist, pex, lef and rebuilt,
       and every row on the extracted netlist at the eight corners, with
       the offset over 40 fixed-seed mismatch samples at tt.
   * - L3
     - ``signoff run signoff/folded.toml``, on commit 27a6b42
     - The checks of run L2 with the two faults of section 14, each
       applied to a copy of the project. The run ended in SIGNOFF PASS.
   * - R3
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner
       CORNERS --samples 0`` for the ac, icmr and noise benches with the
       eight corners, and the ac bench at tt with ``--samples 40``
     - Every row on the schematic at the eight corners, and the offset
       over 40 fixed-seed mismatch samples at tt.
   * - S3
     - ``signoff sim signoff/folded.toml saturation --schematic --corner
       CORNERS --samples 0`` with the eight corners
     - The saturation margins of section 8.
   * - U3
     - ``signoff sim signoff/folded.toml startup --schematic --corner
       tt,ss_cold,ff_hot --samples 0``
     - The start-up of section 9.
   * - N3
     - ``signoff sim signoff/folded.toml noise_parts --schematic --corner
       CORNERS --samples 0`` with the eight corners
     - The sources of the input noise in section 11.
   * - B2
     - ``make bode BODE_CELL=folded_amp BODE_CONFIG=folded``
     - The bode bench at tt and at ff_cold on the extracted netlist, and
       the Bode plot of section 6.3, drawn from its files by
       doc/bode_plot.py.
   * - P2
     - ``make picture PICTURE_CELL=folded_amp PICTURE_WIDTH=1200``
     - The layout picture of section 4.1, drawn from the built GDS by
       doc/layout_picture.py.
   * - W6
     - ``make wiring-read``
     - The wiring reader's figures of folded_amp in section 6.4.
   * - C1
     - ``make compare COMPARE_CELLS=folded_amp``
     - The comparison of section 13.
   * - G2
     - ``target/release/lisma build folded_amp --out FOLDER`` into a
       scratch folder, then KLayout's Python module on the GDS that it
       writes, made outside the project's checks
     - The places and sizes of the instances, the lengths and places of
       the routes and the distance between the wells in section 4.
   * - K2
     - ``checks/guard_ring.py FOLDER/gds/folded_amp.gds`` under
       $PYTHON_EXE on the GDS of run G2, the check that ``make check``
       runs on every MOS cell
     - The guard rings of section 4.1.
   * - E1 to E4
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner
       CORNER --samples 0 -D netlist_folder=FOLDER``, with FOLDER holding
       a copy of the xschem netlist of commit 153f144 with edited sizes
       and with capacitors to VSS added as ``make wiring`` adds them,
       107 fF on X1, 96 fF on X2, 96 fF on load_in and 74 fF on OUT, the
       per-net capacitor sums of the extracted netlist of run L1
     - The study of section 10. E1 and E3 ran the ac and icmr benches at
       ss_hot, and E2 and E4 at the eight corners. E4 also ran the
       saturation bench at the eight corners, the noise bench at tt and
       ss_hot, and the ac bench at tt with ``--samples 40``.

The runs below were made on sizing attempt F9, the sizes before F13, and
their figures are history. The datasheet keeps those of run L1, of the
capacitor sums on its extracted netlist and of the sizing attempts,
because they show how F13 was reached. Runs L1 and G1 were made on
commit 3ed7a1a. Runs R2, S2, U2, N2, W3 and W4 were made on commit
c0a4989, whose schematic is that of commit abbefeb, and run W5 on commit
d145de5 with the same schematic. The sizing attempts F1 to F12 simulate
copies of the xschem netlist with edited sizes through ``-D
netlist_folder=FOLDER``. F1 is the netlist of commit e7eb4db as it is and
F9 the netlist of commit df932ca, whose sizes section 12 gives. Each
other attempt to F12 is a copy of one of the two with the sizes of
section 12, and F13 is run E4.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Command
     - What it gave
   * - L1
     - ``signoff run signoff/folded.toml``, then a sum of the extracted
       netlist's capacitor lines for each net, made outside the project's
       checks
     - Every row on the extracted netlist of F9 in SIGNOFF PASS, with
       ugbw and ugbw_cm_low missed at ss_hot, and the capacitor sums that
       the study E1 to E4 puts on the schematic.
   * - G1
     - KLayout's Python module on build/gds/folded_amp.gds
     - The places and sizes of the instances of F9.
   * - R2
     - ``signoff run signoff/folded.toml -j 4``
     - Every row of F9 on the schematic at the eight corners.
   * - S2, U2, N2
     - the commands of runs S3, U3 and N3
     - The saturation margins, the start-up and the noise sources of F9.
   * - W3, W4
     - ``make wiring WIRING_CELL=folded_amp WIRING_CONFIG=folded
       WIRING_BENCH="ac icmr" WIRING_CORNER=ss_hot,ff_cold,ff_hot_low
       WIRING="..."``
     - The rows of F9 with capacitance to VSS on X1, X2, load_in and OUT.
   * - W5
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner CORNER
       --samples 0 -D netlist_folder=FOLDER`` for the ac and icmr benches
       at ss_hot and ff_cold, with capacitors to VSS added as ``make
       wiring`` adds them
     - The rows of F9 with the wiring of the two cascode cells on X1, X2,
       load_in and OUT.
   * - F1 to F12
     - ``signoff sim signoff/folded.toml BENCH --schematic --corner
       CORNER --samples 0 -D netlist_folder=FOLDER``
     - The icmr bench at the eight corners, the ac bench at tt, ss_hot
       and ff_cold, the noise bench at tt and ss_hot, and in every
       attempt but F3 the saturation bench at ss_hot, ff_hot_low and
       ss_cold.

Run L3 of the table runs the two folded faults of section 14.

6. Results after extraction
===========================

This section gives sizing attempt F14, the sizes of section 3, in the
present layout of section 4 in run L5, beside the same sizes on the
schematic in run R4.

Run L5, ``signoff run signoff/folded.toml`` on commit 95ea3e2, ends in
SIGNOFF PASS. The lock holds, the layout is clean in the kit's KLayout
and Magic DRC, and netgen matches its extraction to the xschem netlist,
both cascode cells included. pex and lef pass, the rebuilt LEF equals
the committed one, and both faults of section 14 are caught. The binding
row supply_current holds at every corner on the extracted netlist. Every
other row is a stretch row, which the run prints and which gates
nothing. The table below gives each row's worst figure over the eight
corners after extraction beside the worst figure on the schematic in run
R4. The worst corner of every row is the same in both runs.

.. list-table::
   :header-rows: 1
   :widths: 18 17 17 17 15 16

   * - Row
     - Limit
     - R4, schematic
     - L5, extracted
     - Corner
     - Result after extraction
   * - dc_gain
     - at least 60 dB
     - 65.71 dB
     - 65.67 dB
     - ss_hot
     - met
   * - ugbw
     - at least 5 MHz
     - 6.175 MHz
     - 5.712 MHz
     - ss_hot
     - met
   * - phase_margin
     - at least 55 deg
     - 60.17 deg
     - 56.71 deg
     - ss_hot
     - met
   * - supply_current (binding)
     - at most 100 uA
     - 45.91 uA
     - 45.92 uA
     - ff_hot
     - met
   * - psrr
     - at least 50 dB
     - 68.29 dB
     - 68.23 dB
     - ss_cold
     - met
   * - gain_cm_low
     - at least 60 dB
     - 60.44 dB
     - 60.43 dB
     - ff_hot
     - met
   * - gain_cm_high
     - at least 60 dB
     - 66.54 dB
     - 66.50 dB
     - ss_hot
     - met
   * - ugbw_cm_low
     - at least 5 MHz
     - 6.062 MHz
     - 5.613 MHz
     - ss_hot
     - met
   * - ugbw_cm_high
     - at least 5 MHz
     - 6.181 MHz
     - 5.717 MHz
     - ss_hot
     - met
   * - psrr_cm_high
     - at least 50 dB
     - 66.85 dB
     - 66.77 dB
     - ss_cold
     - met
   * - offset, mean plus and minus three sigma
     - -6 to 6 mV
     - -3.21 to 3.75 mV
     - -3.61 to 4.05 mV
     - tt, 40 samples
     - met
   * - input_noise
     - at most 50 nV/rtHz
     - 64.33 nV/rtHz
     - 64.34 nV/rtHz
     - ss_hot
     - missed
   * - cmrr
     - at least 70 dB
     - 101.94 dB
     - 101.94 dB
     - ff_hot
     - met
   * - area
     - at most 5000 um2
     - not measured
     - 12455 um2
     - bounding box
     - missed

Two stretch rows are missed after extraction, input_noise and area, and
section 6.2 gives each with its cause. The other eleven stretch rows are
met at every corner where they run. On the schematic only input_noise is
missed. The least room is that of gain_cm_low, 0.43 dB at ff_hot after
extraction, and then that of the phase margin, 1.71 deg at ss_hot.

The offset row runs at tt alone, as the locked specification gives. The
band of run L5, from -3.61 to 4.05 mV, gives a mean of 0.22 mV and a
sigma of 1.28 mV, against 0.27 mV and 1.16 mV in run R4. The extracted
netlist holds the dummies that the schematic leaves out and lists its
devices in another order, so the fixed seeds do not draw the same
mismatch on the same devices, and the two bands are no like-for-like
comparison of the layout.

6.1 Rows at each corner
-----------------------

Every row at each corner is given below on the schematic and after
extraction, each cell as the figure of run R4, a slash and the figure of
run L5, both from the values file spec/values.csv of each run. The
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
     - 67.68 / 67.68
     - 7.266 / 6.736
     - 62.79 / 59.30
     - 44.52 / 44.52
     - 70.24 / 70.23
     - 111.89 / 111.42
   * - ss_hot
     - 65.71 / 65.67
     - 6.175 / 5.712
     - 60.17 / 56.71
     - 44.60 / 44.59
     - 68.53 / 68.49
     - 120.37 / 116.49
   * - ss_cold
     - 68.00 / 67.96
     - 8.309 / 7.694
     - 61.14 / 57.98
     - 42.88 / 42.87
     - 68.29 / 68.23
     - 103.83 / 103.38
   * - ff_cold
     - 69.16 / 69.19
     - 9.095 / 8.432
     - 62.18 / 58.53
     - 44.74 / 44.76
     - 72.08 / 72.11
     - 108.60 / 108.52
   * - ff_hot
     - 66.65 / 66.67
     - 6.574 / 6.087
     - 62.14 / 58.33
     - 45.91 / 45.92
     - 71.17 / 71.20
     - 101.94 / 101.94
   * - ff_hot_low
     - 66.57 / 66.59
     - 6.354 / 5.884
     - 62.20 / 58.51
     - 44.77 / 44.78
     - 69.67 / 69.70
     - 111.48 / 111.38
   * - ss_lowrc
     - 67.26 / 67.22
     - 7.331 / 6.789
     - 61.73 / 58.27
     - 45.07 / 45.06
     - 70.57 / 70.52
     - 108.88 / 108.50
   * - ff_highrc
     - 67.99 / 68.01
     - 7.172 / 6.657
     - 63.95 / 60.45
     - 43.89 / 43.90
     - 69.62 / 69.65
     - 119.45 / 116.99

The icmr rows and the input noise at each corner are given below in the
same form, run R4 before the slash and run L5 after it.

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
     - 64.81 / 64.81
     - 68.26 / 68.26
     - 7.210 / 6.687
     - 7.263 / 6.733
     - 70.21 / 70.20
     - 58.70 / 58.70
   * - ss_hot
     - 60.72 / 60.72
     - 66.54 / 66.50
     - 6.062 / 5.613
     - 6.181 / 5.717
     - 68.50 / 68.45
     - 64.33 / 64.34
   * - ss_cold
     - 66.36 / 66.32
     - 68.11 / 68.07
     - 8.381 / 7.756
     - 8.077 / 7.491
     - 66.85 / 66.77
     - 51.43 / 51.45
   * - ff_cold
     - 67.09 / 67.10
     - 69.66 / 69.68
     - 9.061 / 8.401
     - 9.087 / 8.425
     - 72.05 / 72.08
     - 49.84 / 49.82
   * - ff_hot
     - 60.44 / 60.43
     - 67.61 / 67.63
     - 6.405 / 5.938
     - 6.588 / 6.099
     - 71.19 / 71.21
     - 63.36 / 63.34
   * - ff_hot_low
     - 60.47 / 60.46
     - 67.50 / 67.53
     - 6.201 / 5.749
     - 6.362 / 5.891
     - 69.65 / 69.69
     - 64.09 / 64.07
   * - ss_lowrc
     - 64.59 / 64.56
     - 67.83 / 67.79
     - 7.275 / 6.740
     - 7.332 / 6.789
     - 70.55 / 70.50
     - 58.25 / 58.27
   * - ff_highrc
     - 64.91 / 64.92
     - 68.57 / 68.59
     - 7.123 / 6.613
     - 7.158 / 6.644
     - 69.54 / 69.57
     - 59.31 / 59.29

The unity-gain frequency falls by 7.2 to 7.5 % from the schematic at
every corner and at both edges of the window, 7.266 to 6.736 MHz at tt,
and the phase margin falls by 3.16 to 3.81 deg. With the same sizes in
the floorplan of F13, run L4 gave falls of 6.0 to 6.3 % and 2.75 to
3.31 deg, so the present layout costs about 1.2 points of unity-gain
frequency and 0.5 deg of phase margin more, 5.712 against 5.789 MHz and
56.71 against 57.18 deg at ss_hot. Section 6.4 gives the wiring of the
fold nodes, load_in and OUT in run W7, whose tracks inside the sinks are
longer than in one row pair, as section 4.2 gives. The DC gains and the
supply rejections move by less than 0.09 dB, and the supply current and
the input noise by less than 0.05 %. The common-mode rejection falls by
at most 3.88 dB, at ss_hot, and its least figure of 101.94 dB at ff_hot
lies 31.94 dB above the row.

6.2 Missed stretch rows
-----------------------

The table below gives each stretch row that run L5 reports missed, with
its figure, its corner, the other corners and the section that gives its
cause.

.. list-table::
   :header-rows: 1
   :widths: 15 17 17 13 22 16

   * - Row
     - Limit
     - L5, extracted
     - Corner
     - Other corners
     - Cause
   * - input_noise
     - at most 50 nV/rtHz
     - 64.34 nV/rtHz
     - ss_hot
     - missed at six of the seven, met at ff_cold with 49.82 nV/rtHz
     - the sinks, section 11
   * - area
     - at most 5000 um2
     - 12455 um2
     - bounding box
     - no corner
     - the sinks' gate and the upper band, section 4.4

The input noise moves by less than 0.05 % with the layout. The sinks give
most of it, as section 11 gives with the recorded attempts F3, F7 and F8,
and sizes that lower it lose the phase margin or the gain at VCM 0.30 V.
The area misses by 7455 um2. The mirror rows of the sinks hold 2080 um2
of gate, which the window's lower edge needs, and the upper band of pair,
bias mirror and load is 156.96 um wide, so the attempts A1 to A3 and F15
of section 4.4 leave the cell well above the row. Both rows stand in
signoff/pending as stretch:folded:ROW with the figures of run L5.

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

   Loop gain of the extracted folded_amp at tt and ff_cold in run B3.

Run B3 is ``make bode BODE_CELL=folded_amp BODE_CONFIG=folded`` on commit
c429990, whose cells are those of run L5. It runs the bode bench of
section 16 with ``signoff sim`` at each corner on the extracted netlist,
which ``signoff sim`` extracts by itself, and doc/bode_plot.py draws the
figure from the two files that the bench writes, as the datasheet Lisma
miller_amp: two-stage Miller error amplifier, section 7.1, describes. An
XML comment in the SVG names the script, the command and the commit of
the run.

The table below gives the three figures at both corners as the plot's
legend prints them and as the ac bench prints them in run L5.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Corner
     - Figure
     - Plot, run B3
     - ac bench, run L5
   * - tt
     - DC loop gain
     - 67.68 dB
     - 67.68 dB
   * - tt
     - Unity-gain frequency
     - 6.736 MHz
     - 6.736 MHz
   * - tt
     - Phase margin
     - 59.30 deg
     - 59.30 deg
   * - ff_cold
     - DC loop gain
     - 69.19 dB
     - 69.19 dB
   * - ff_cold
     - Unity-gain frequency
     - 8.432 MHz
     - 8.432 MHz
   * - ff_cold
     - Phase margin
     - 58.53 deg
     - 58.53 deg

The two readings agree to the digits given. The least phase margin after
extraction falls at ss_hot, 56.71 deg in run L5, a corner that ``make
bode`` does not draw.

6.4 Wiring per net
------------------

Run W7 is ``make wiring-read`` on commit c429990. It extracts folded_amp
as ``signoff`` does and runs the wiring reader, checks/wiring.py, on the
nets of the signal path, tail and the input pair. The reader counts as
wiring the capacitance of each net to VSS and to VDD, and it reports the
capacitance to every other net apart, as coupling that it does not
count. The folded configuration gives no net a limit, so the reader
reports the nets and judges only the match of INP and INN. The table
below gives its figures beside the sum of wiring and coupling that run
W6 gave on the layout of F13.

.. list-table::
   :header-rows: 1
   :widths: 11 12 11 11 19 18 18

   * - Net
     - Wiring (fF)
     - To VSS (fF)
     - To VDD (fF)
     - To other nets, not counted (fF)
     - Wiring and coupling, W7 (fF)
     - Wiring and coupling, W6 (fF)
   * - X1
     - 18.04
     - 18.04
     - 0.00
     - 97.16
     - 115.20
     - 103.93
   * - X2
     - 14.73
     - 14.73
     - 0.00
     - 83.00
     - 97.73
     - 95.70
   * - load_in
     - 30.90
     - 17.99
     - 12.91
     - 69.99
     - 100.89
     - 94.30
   * - OUT
     - 26.41
     - 23.62
     - 2.79
     - 56.08
     - 82.49
     - 73.61
   * - tail
     - 68.70
     - 59.28
     - 9.41
     - 63.22
     - 131.92
     - 128.49
   * - INP
     - 0.97
     - 0.97
     - 0.00
     - 19.03
     - 20.00
     - 19.59
   * - INN
     - 1.07
     - 1.07
     - 0.00
     - 18.20
     - 19.27
     - 19.76

INP and INN differ by 0.10 fF against the reader's bar of 1.00 fF, and
the reader ends in wiring PASS. The fold nodes, load_in and OUT carry 82
to 115 fF with their coupling, most of it coupling, 2 to 11 fF more
than on the layout of F13, and each of them lands on 231 to 313 um of
track inside the sinks (section 4.2). X1 carries 17.47 fF more than X2
with its coupling. The reader gives the coupling of each net as one sum,
so this datasheet does not name the nets that X1 and X2 couple to.
The input lines of 9.91 um carry less wiring than the 31.91 um lines of
the layout of F13, 0.97 and 1.07 fF against 2.65 and 2.69 fF.

7. Results at schematic level
=============================

Run R4 simulates the schematic of sizing attempt F14 on commit e4eb554
with ``signoff sim``, the ac, icmr and noise benches at the eight corners
and the ac bench at tt over 40 fixed-seed mismatch samples. ``signoff
sim`` is no sign-off, and each report of the run says so. drc, lvs, pex
and lef do not run in it, and the stretch row area is not measured.

Section 6 gives the worst figure of every row in run R4 beside that of
run L5, and section 6.1 every figure of run R4 at each corner. On the
schematic every stretch row but input_noise is met at every corner. The
figures nearest their rows are gain_cm_low with 60.44 dB at ff_hot and
ugbw_cm_low with 6.062 MHz at ss_hot, and the binding row supply_current
holds with 45.91 uA at ff_hot. The input noise is missed at every corner
but ff_cold, where it is 49.84 nV/rtHz, and section 11 gives its
analysis. Run R3 on sizing attempt F13, on commit 633a2f5, gave the
figures of F13 that sections 10 to 12 quote.

Run R2 on sizing attempt F9, ``signoff run signoff/folded.toml -j 4`` on
commit c0a4989, was made before the layout was drawn and ended in
SIGNOFF OPEN, with the binding row's item on the extracted netlist open
in signoff/pending. Run L1 closed that item.

8. Saturation margins
=====================

The saturation bench prints the magnitude of vds less that of vdsat of
each device of the signal path in the follower, with INP at 0.30 V and
at 0.45 V. It reads device vectors that only the schematic netlist holds.
The tail bench gives the margin of the tail M5 from a replica of it, a
pfet of M5's size whose gate and drain two voltage-controlled sources of
the bench hold at pbias and tail, so that it runs on the extracted
netlist too. The first table below gives the margins in mV of sizing
attempt F14 in run S4 with INP at 0.30 V, where OUT leaves least room for
M4 and M4C.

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
     - 1016
     - 816
     - 1194
     - 1153
     - 773
     - 776
     - 1034
     - 998
   * - M2
     - 1022
     - 822
     - 1196
     - 1160
     - 783
     - 782
     - 1042
     - 1002
   * - M5
     - 493
     - 469
     - 179
     - 563
     - 856
     - 499
     - 657
     - 329
   * - M3
     - 103
     - 96
     - 94
     - 111
     - 112
     - 108
     - 99
     - 106
   * - M4
     - 97
     - 90
     - 92
     - 104
     - 101
     - 101
     - 91
     - 102
   * - M3C
     - 522
     - 455
     - 260
     - 626
     - 822
     - 469
     - 692
     - 352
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
     - 128
     - 145
     - 112
     - 113
     - 142
     - 139
     - 133
     - 123
   * - M12
     - 129
     - 145
     - 112
     - 113
     - 143
     - 140
     - 133
     - 123
   * - M11C
     - 695
     - 488
     - 859
     - 839
     - 474
     - 477
     - 699
     - 692
   * - M12C
     - 1122
     - 873
     - 993
     - 1356
     - 1242
     - 888
     - 1292
     - 952

The second table gives the margins in mV of run S4 with INP at 0.45 V,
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
     - 1165
     - 966
     - 1344
     - 1302
     - 922
     - 925
     - 1183
     - 1147
   * - M2
     - 1169
     - 969
     - 1344
     - 1307
     - 930
     - 929
     - 1189
     - 1149
   * - M5
     - 344
     - 320
     - 31.5
     - 414
     - 707
     - 350
     - 508
     - 180
   * - M3
     - 102
     - 95
     - 92
     - 111
     - 112
     - 107
     - 99
     - 106
   * - M4
     - 99
     - 92
     - 93
     - 106
     - 104
     - 104
     - 93
     - 104
   * - M3C
     - 521
     - 454
     - 257
     - 625
     - 822
     - 468
     - 691
     - 351
   * - M4C
     - 249
     - 223
     - 277
     - 264
     - 210
     - 211
     - 254
     - 243
   * - M11
     - 127
     - 143
     - 105
     - 112
     - 141
     - 138
     - 132
     - 121
   * - M12
     - 127
     - 143
     - 105
     - 112
     - 142
     - 138
     - 132
     - 121
   * - M11C
     - 697
     - 489
     - 864
     - 840
     - 475
     - 478
     - 700
     - 694
   * - M12C
     - 972
     - 723
     - 843
     - 1206
     - 1093
     - 738
     - 1143
     - 803

Every device of the signal path keeps a positive margin at every corner
and at both edges of the window. The least margin is that of the tail M5
at ss_cold with INP at 0.45 V, 31.5 mV, where sizing attempt F13 had
-7.6 mV in run S3. There VDD is 1.62 V and run S4 puts tail at 1.5264 V,
so the pair of F14, 120/0.7 a side, needs 1.0764 V from source to gate,
39 mV less than the 1.1155 V that the pair of F13, 80/1 a side, needed in
run S3. M5 keeps 93.6 mV from source to drain against its vdsat of
62.0 mV, and delivers 11.59 uA of its 13 uA, where F13's M5 delivered
10.22 uA. M5's vdsat sits near its floor in weak inversion, so a wider
tail would buy little, as attempt F11 on F9 showed with a PMOS bias
mirror twice as wide, which gave 5 mV. The lever is therefore the pair's
source-gate voltage, which the shorter and wider pair lowers, as the
screening of section 12 gives.

The table below gives the tail's margin in mV from M5 itself and from
its replica on the schematic in run S4, and from the replica on the
extracted netlist of the present layout in run T2, with the replica's
vdsat in mV and the tail's voltage after extraction.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Figure, run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - M5 at 0.30 V, S4
     - 492.8
     - 469.3
     - 178.9
     - 563.2
     - 856.0
     - 498.9
     - 657.2
     - 328.7
   * - replica at 0.30 V, S4
     - 492.8
     - 469.3
     - 178.9
     - 563.2
     - 856.0
     - 498.9
     - 657.2
     - 328.7
   * - replica at 0.30 V, T2
     - 492.9
     - 469.1
     - 178.6
     - 563.6
     - 856.4
     - 499.2
     - 656.9
     - 329.0
   * - M5 at 0.45 V, S4
     - 343.8
     - 320.5
     - 31.5
     - 414.0
     - 707.0
     - 350.0
     - 508.0
     - 179.9
   * - replica at 0.45 V, S4
     - 343.8
     - 320.5
     - 31.5
     - 414.0
     - 707.0
     - 350.0
     - 508.0
     - 179.9
   * - replica at 0.45 V, T2
     - 343.8
     - 320.2
     - 31.2
     - 414.4
     - 707.4
     - 350.4
     - 507.7
     - 180.2
   * - vdsat at 0.45 V, T2
     - 74.6
     - 91.8
     - 62.1
     - 61.9
     - 91.4
     - 90.9
     - 75.2
     - 73.8
   * - tail at 0.45 V (V), T2
     - 1.3815
     - 1.2079
     - 1.5266
     - 1.5036
     - 1.1811
     - 1.1786
     - 1.3969
     - 1.3658

On the schematic the replica gives M5's own margin to 0.01 mV at every
corner and at both edges, and after extraction it lies within 0.4 mV of
the schematic, with 31.205 mV at ss_cold and INP at 0.45 V in run T2.
Run T1 on the floorplan of F13 gave the same figures within 0.1 mV at
every corner. The upper edge
of the window is still set by this headroom, as the Lisma architecture,
section 7.1, gives.

The least margin of the NMOS cascodes is that of M4C at ff_hot with INP
at 0.30 V, 63 mV, against 71 mV on F13, because MNS at 1.25 uA a finger
holds the sinks' drains higher. The least of the sinks is that of M4 at
ss_hot with INP at 0.30 V, 90 mV. The least of the PMOS load is that of
M11 and M12 at ss_cold with INP at 0.45 V, 105 mV each.

9. Start-up
===========

The startup bench ramps VDD from 0 V to the corner's supply in 10 us with
INP at 0.40 V, the follower closed and 5 uA into IBIAS, and reads OUT and
the cascode gates at 50 us. It also prints the DC operating point at the
full supply. The table below gives both for run U4 on sizing attempt F14.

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
     - 0.5823
     - 0.5823
     - 0.4153
     - 0.4153
   * - ss_cold
     - 0.4000
     - 0.4000
     - 0.6411
     - 0.6411
     - 0.1660
     - 0.1660
   * - ff_hot
     - 0.4002
     - 0.4002
     - 0.5083
     - 0.5083
     - 0.7090
     - 0.7090

Both cascode gates come up from their feeds to their DC values at the
three corners, and OUT follows INP, so the cell needs no start-up device.
PCG equals that of run U3 on sizing attempt F13 to the four decimals
given, because F14 leaves its stack and its feed alone. NCG stands 9 to
14 mV higher than in run U3, because F14 feeds its stack 5 uA into MNS of
40/4 where F13 fed 3 uA into 30/4.

10. Unity-gain frequency and wiring
===================================

The nets X1, X2, load_in and OUT carry the high impedances of the signal
path. Capacitance on X1 and X2 lowers the poles at the sources of the
NMOS cascodes, and capacitance on load_in the pole of the load mirror.
Those poles cost frequency and margin near the crossing, and the
capacitance on OUT adds to the 2 pF load. Runs W3 to W5 on the schematic
of sizing attempt F9 had shown before the layout that such wiring costs
the frequency at ss_hot most.

Run L1 on F9 then met every row on the schematic but missed ugbw and
ugbw_cm_low after extraction at ss_hot, with 4.998 and 4.907 MHz against
5.423 and 5.320 MHz on the schematic in run R2. The per-net capacitor
sums of its extracted netlist, counted to every other net, were 107 fF on
X1, 96 fF on X2, 96 fF on load_in and 74 fF on OUT. The study E1 to E4
put those sums on the schematic as capacitors to VSS, in the way of
``make wiring``, and moved the sizes. The table below gives its figures,
each the least over the corners that the run simulated, with the corner.

.. list-table::
   :header-rows: 1
   :widths: 7 29 12 12 12 12 16

   * - Run
     - Change from F9
     - ugbw (MHz)
     - ugbw_cm_low (MHz)
     - Least PM (deg)
     - gain_cm_low (dB)
     - Corners
   * - E1
     - none, the sizes of F9 as drawn
     - 5.149, ss_hot
     - 5.054, ss_hot
     - 56.15, ss_hot
     - 61.52, ss_hot
     - ss_hot
   * - E2
     - tail 13 uA with M5 104/1 in 13, sinks 280/4 in 28 at 10.5 uA,
       M3C and M4C 140/1 in 28
     - 5.529, ss_hot
     - 5.418, ss_hot
     - 57.04, ss_hot
     - 60.65, ff_hot_low
     - eight
   * - E3
     - tail 13 uA alone, cascodes at 2.5 uA
     - 5.382, ss_hot
     - 5.275, ss_hot
     - 51.61, ss_hot
     - 62.15, ss_hot
     - ss_hot
   * - E4
     - tail 13 uA with M5 104/1 in 13, MNR 70/4 in 7 and MNRC 35/1 in
       7, sinks 10.29 uA at the same sizes, cascodes 3.79 uA
     - 5.555, ss_hot
     - 5.464, ss_hot
     - 57.54, ss_hot
     - 60.46, ss_hot
     - eight

E1 reads 5.149 and 5.054 MHz where run L1 gave 4.998 and 4.907 MHz, so
capacitors to VSS of the summed size read the frequency about 3 % high
against extraction. E3 raises the tail alone, so each cascode carries
2.5 uA and the phase margin falls to 51.61 deg, under the 55 deg of the
row. E2 keeps the cascodes' current by widening the sinks with the tail,
and it gives 65.30 dB of DC gain at ss_hot and 43.81 uA at ff_hot, but
the sink row would grow by 9 fingers, about 39 um. E4 raises the sinks'
current at their sizes by drawing the reference one finger shorter, so
the sinks carry 24/7 times its 3 uA. It adds 8 % of tail current and
14 % of sink current, keeps gain_cm_low above 60 dB, gives 64.77 dB of
DC gain at ss_hot and 43.39 uA at ff_hot, and its sink row is one
reference finger shorter than F9's. E4 is sizing attempt F13, the sizes
of section 3. Run E4 also gave the tail's margin of -7.6 mV at ss_cold
with INP at 0.45 V that section 8 gives. Lisma architecture, section 7.5,
lets the tail grow to 12 uA for margin on the unity-gain frequency at
ss_hot. F13 takes it to 13 uA, because run L1 showed that the wiring of
the drawn cells takes more than the margin that 12 uA left. The supply
current stays at 43.39 uA at most, under the binding 100 uA.

After extraction run L2 gives 5.397 and 5.309 MHz at ss_hot, 2.9 % under
the 5.555 and 5.464 MHz of run E4, as E1 had read F9 3 % high, 57.16 deg
of phase margin against 57.54 deg, and 60.44 dB of gain_cm_low against
60.46 dB. Run W6 on the layout of F13 gave the fold nodes, load_in and
OUT 74 to 104 fF with their coupling, close to the sums of run L1 on F9,
and section 6.4 gives the 82 to 115 fF of the present layout in run W7.

The gain at VCM 0.30 V pays for the frequency. Each pair device carries
6.5 uA against the sinks' 10.29 uA, a ratio of 0.63 against F9's 0.67,
and gain_cm_low at ss_hot falls from 61.51 dB in run L1 to 60.44 dB in
run L2. Section 12 gives why that ratio sets the gain.

11. Noise
=========

On sizing attempt F13 the stretch row input_noise was missed at every
corner, with 50.15 to 68.06 nV/rtHz in run R3 and 50.11 to
68.08 nV/rtHz after extraction in run L2. Run N3 gives each device's
share at 10 kHz, referred to INP. The table below gives them at ss_hot,
where the noise is greatest, and at tt, for one device of each symmetric
pair.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - Flicker, ss_hot
     - Thermal, ss_hot
     - Flicker, tt
     - Thermal, tt
   * - M1 (and M2)
     - 17.44 nV/rtHz
     - 12.91 nV/rtHz
     - 16.10 nV/rtHz
     - 9.98 nV/rtHz
   * - M3 (and M4)
     - 26.34 nV/rtHz
     - 27.52 nV/rtHz
     - 25.22 nV/rtHz
     - 22.31 nV/rtHz
   * - M11 (and M12)
     - 16.96 nV/rtHz
     - 10.47 nV/rtHz
     - 14.77 nV/rtHz
     - 8.24 nV/rtHz

At ss_hot the channel thermal noise of the six devices alone comes to
45.4 nV/rtHz, and the flicker noise of the pair alone to 24.7 nV/rtHz,
which together already pass 50 nV/rtHz. The sinks give most of it. They
work in weak inversion so that M4 and M4C both stay saturated in the
0.30 V that OUT leaves at VCM 0.30 V, and there their gm of about
1/(n UT) per unit of current is greatest, so their thermal noise is
greatest too. Sinks in moderate inversion have less gm but less gate
area, and attempt F8 on sizing attempt F9 gave 80.26 nV/rtHz with them,
with the NCG stack of F9 unchanged, and lost the gain at the window's
lower edge. The three recorded attempts for this row are F3, F7 and F8 of
section 12. F7 gave the least noise, 61.38 nV/rtHz at ss_hot, with sinks
of 8 uA, and lost 8 deg of phase margin.

Sizing attempt F13 raises the sinks' current to 10.29 uA. The noise at
ss_hot rises from 66.81 nV/rtHz in run R2 on F9 to 68.06 nV/rtHz in run
R3, and at ff_cold, where F9 met the row with 49.29 nV/rtHz, F13 gives
50.15 nV/rtHz. After extraction run L2 stays within 0.1 % of run R3 at
every corner.

Sizing attempt F14 lowers the noise to 64.33 nV/rtHz at ss_hot in run R4
and 64.34 nV/rtHz after extraction in runs L4 and L5, and meets the row
at ff_cold alone, with 49.84 nV/rtHz in run R4 and 49.82 nV/rtHz in both
runs after extraction. Run N4 gives each share at ss_hot in the table
below beside that of run N3 on F13, for one device of each symmetric
pair.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - Flicker, N4
     - Thermal, N4
     - Flicker, N3
     - Thermal, N3
   * - M1 (and M2)
     - 16.30 nV/rtHz
     - 11.97 nV/rtHz
     - 17.44 nV/rtHz
     - 12.91 nV/rtHz
   * - M3 (and M4)
     - 25.93 nV/rtHz
     - 25.85 nV/rtHz
     - 26.34 nV/rtHz
     - 27.52 nV/rtHz
   * - M11 (and M12)
     - 15.19 nV/rtHz
     - 9.57 nV/rtHz
     - 16.96 nV/rtHz
     - 10.47 nV/rtHz

Every share falls. The pair of 120/0.7 has a larger gate area and more
gm than that of 80/1, which refers the other sources to the input with
less gain, and the sinks of 200/4 at 10 uA carry 17 % more current per
width than those of 240/4 at 10.29 uA, which lowers their gm per unit of
current. The sinks still give most of the noise, so the row stays
missed.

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
     - tail 12 uA with M5 96/1, sinks of 9 uA, the other sizes of
       section 3, in fingers of 16 um and 8 um, MNR 80/4 in 5, M3 and M4
       240/4 in 15, MNS 32/4 in 2, MNRC 40/1 in 5, M3C, M4C and MNSC
       120/1 in 15
     - 61.79, ff_hot
     - 5.29, ss_hot
     - 58.09, ss_hot
     - 66.83, ss_hot
     - adopted, then replaced by F13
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
   * - F13
     - F9 as drawn in 10 um fingers with tail 13 uA, M5 104/1 in 13,
       MNR 70/4 in 7 and MNRC 35/1 in 7, the sizes of section 3, run E4
       with the wiring capacitors of section 10
     - 60.46, ss_hot
     - 5.46, ss_hot
     - 57.54, ss_hot
     - 68.06, ss_hot
     - adopted, then replaced by F14
   * - F14
     - F13 with the pair diffpair_p_folded of 120/0.7 in 12 fingers a
       side, MNR 80/4 in 8 fed 4 uA by M16 of 32/1, M3 and M4 200/4 in
       20 at 10 uA, MNRC 40/1 in 8, M3C and M4C 100/1 in 20, MNS 40/4
       in 4 fed 5 uA by M15 of 40/1, MNSC 120/1 in 24, run R4
     - 60.44, ff_hot
     - 6.062, ss_hot
     - 60.17, ss_hot
     - 64.33, ss_hot
     - adopted
   * - F15
     - F14 with the mirror row at half the length and half the width,
       MNR 40/2 in 8, M3 and M4 100/2 in 20, MNS 20/2 in 4, in fingers
       of 5/2, run F15
     - 57.53, ff_hot
     - 6.234, ss_hot
     - 67.40, ss_cold
     - 89.44, ss_hot
     - gain_cm_low missed, not taken

The tail of 12 uA from F2 on raises the pair's gm, which the unity-gain
frequency at ss_hot needs. The gain at VCM 0.30 V is set by the 0.30 V that OUT leaves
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

F13 raises the tail to 13 uA and the sinks to 10.29 uA for the
unity-gain frequency after extraction, as section 10 gives. Its ratio of
the pair's current to the sink's, 6.5 uA to 10.29 uA or 0.63, lies
between those of F4 and F9, and gain_cm_low keeps 0.46 dB above the row
at ss_hot in run E4. The figures of F13 in the table are those of run E4,
which carries the wiring capacitors of section 10 that F1 to F12 lack, so
its frequency and margin are no like-for-like comparison with theirs.

F9's sizes were drawn again in 10 um fingers at commit abbefeb, with MNS
at 30/4, because 16 um fingers put the mirror row of mirror_n_cascode past
the kit's latch-up distance of 15 um from a tap, rules LU.2 and LU.3, and
runs R2 to W5 and L1 were made on that schematic. F13 keeps those
fingers, and runs R3, S3, U3 and N3 were made on its schematic of commit
633a2f5.

The figures of F14 and F15 in the table are those of runs R4 and F15 on
the schematic without wiring capacitors, so they are no like-for-like
comparison with those of F13 either. Sections 12.1 and 12.2 give both
attempts.

12.1 Attempt F14
----------------

Attempt F14 answers two faults of F13. The tail M5 had -7.6 mV of
saturation margin at ss_cold with INP at 0.45 V in run S3 (Design review
of the first plan, row R22), and the reference of the NMOS cascode
mirror had 7 fingers, where the generator of the sinks in row pairs
needs every finger count of the cell divisible by the number of row
pairs, 2 and preferably 4. The screening run E5 put the wiring
capacitors of section 10 on copies of the schematic, so that its
frequencies and margins read close to extraction, and ran the ac, icmr,
noise and saturation benches at tt, ss_hot, ss_cold, ff_hot and
ff_hot_low. The table below gives each candidate's least gain at VCM
0.30 V, least unity-gain frequency over the three rows that give one,
least phase margin and greatest input noise, each with its corner, and
M5's margin at ss_cold with INP at 0.45 V.

.. list-table::
   :header-rows: 1
   :widths: 7 33 12 12 12 12 12

   * - Run
     - Change
     - gain_cm_low (dB)
     - Least ugbw (MHz)
     - Least PM (deg)
     - Noise (nV/rtHz)
     - M5 (mV)
   * - E5a
     - none, the sizes of F13
     - 60.46, ss_hot
     - 5.396, ss_hot
     - 57.45, ss_hot
     - 68.06, ss_hot
     - -7.6
   * - E5b
     - pair 160/1 in 16 fingers a side
     - 60.89, ss_hot
     - 5.376, ss_hot
     - 55.78, ss_hot
     - 62.64, ss_hot
     - 19.5
   * - E5c
     - pair 80/0.5 in 8 fingers a side
     - 59.64, ff_hot
     - 5.779, ss_hot
     - 56.33, ss_hot
     - 67.41, ss_hot
     - 45.0
   * - E5d
     - pair 120/0.7 in 12 fingers a side
     - 60.60, ss_hot
     - 5.655, ss_hot
     - 55.90, ss_hot
     - 64.04, ss_hot
     - 31.5
   * - E5e
     - pair 160/0.8 in 16 fingers a side
     - 60.85, ss_hot
     - 5.559, ss_hot
     - 55.43, ss_hot
     - 62.10, ss_hot
     - 34.3
   * - E5f
     - pair 160/0.7 in 16 fingers a side
     - 60.77, ss_hot
     - 5.659, ss_hot
     - 55.21, ss_hot
     - 61.80, ss_hot
     - 44.3
   * - E5g
     - tail 12 uA, M5 96/1 in 12
     - 59.56, ss_hot
     - 5.108, ss_hot
     - 60.70, ss_hot
     - 73.09, ss_hot
     - -4.7
   * - E5h
     - E5d with ratio [6, 20, 20] fed 3 uA, sinks 10.0 uA, MNS 20/4
       fed 2 uA, MNSC 80/1 in 16
     - 60.19, ss_hot
     - 5.694, ss_hot
     - 56.34, ss_hot
     - 64.44, ss_hot
     - 31.5
   * - E5i
     - E5d with ratio [8, 28, 28] fed 3 uA, sinks 10.5 uA, MNS 40/4
       fed 4 uA, MNSC 140/1 in 28
     - 60.63, ff_hot
     - 5.600, ss_hot
     - 55.39, ss_hot
     - 63.64, ss_hot
     - 31.5
   * - E5j
     - E5d with ratio [8, 26, 26] fed 3 uA, sinks 9.75 uA, MNS 40/4
       fed 4 uA
     - 61.06, ff_hot
     - 5.542, ss_hot
     - 53.04, ss_hot
     - 61.12, ss_hot
     - 31.5
   * - E5k
     - E5d with ratio [8, 20, 20] fed 4 uA, sinks 10 uA, MNS 40/4 fed
       4 uA
     - 60.20, ss_hot
     - 5.703, ss_hot
     - 56.31, ss_hot
     - 64.44, ss_hot
     - 31.5
   * - E5l
     - E5k with MNS fed 5 uA, the sizes of F14
     - 60.44, ff_hot
     - 5.755, ss_hot
     - 57.35, ss_hot
     - 64.33, ss_hot
     - 31.5
   * - E5m
     - E5k with MNS 20/4 fed 3 uA, MNSC 100/1 in 20
     - 59.88, ff_hot
     - 5.773, ss_hot
     - 58.16, ss_hot
     - 64.29, ss_hot
     - 31.5
   * - E5n
     - E5d with the sizes of F13 in the mirror row drawn as 2 fingers
       of 5/4 a unit, ratio [7, 24, 24], with cascodes of 2.5/1, MNS
       30/4 in 6 and MNSC 120/1 in 48
     - 60.86, ss_hot
     - 5.631, ss_hot
     - 55.44, ss_hot
     - 63.82, ss_hot
     - 31.5
   * - E5o
     - E5d with tail 12 uA, ratio [8, 24, 24] fed 3 uA, sinks 9 uA,
       MNS 40/4 fed 4 uA, MNSC 160/1 in 32
     - 61.11, ff_hot
     - 5.222, ss_hot
     - 54.44, ss_hot
     - 62.87, ss_hot
     - 35.0
   * - E5p
     - E5d with tail 12 uA, ratio [8, 26, 26] fed 3 uA, sinks 9.75
       uA, MNS 40/4 fed 4 uA, MNSC 140/1 in 28
     - 60.64, ff_hot
     - 5.280, ss_hot
     - 56.96, ss_hot
     - 65.71, ss_hot
     - 35.0
   * - E5q
     - E5l with MNSC 140/1 in 28
     - 60.44, ff_hot
     - 5.755, ss_hot
     - 57.34, ss_hot
     - 64.33, ss_hot
     - 31.5

The pair sets the tail's headroom. A pair of 80/1 needs 1.1155 V from
source to gate at ss_cold and INP 0.45 V, which leaves 54.5 mV across M5
against a vdsat of 62 mV. Twice the width at 1 um, E5b, gives only
19.5 mV, because the pair is near weak inversion, and costs 1.7 deg of
phase margin through the drain capacitance on X1 and X2. A shorter pair
needs less source-gate voltage and raises the unity-gain frequency, but
0.5 um, E5c, loses gain_cm_low. A tail of 12 uA alone, E5g, leaves M5 at
-4.7 mV, loses gain_cm_low and gives 0.29 MHz less unity-gain frequency.
The pair of 120/0.7, E5d, gives 31.5 mV with 0.14 dB more gain_cm_low
than F13 and 1.5 deg less phase margin, with about the same gate area,
84 against 80 um2 a side. 160/0.8 and 160/0.7, E5e and E5f, give more
margin and less noise but lose another 0.5 to 0.7 deg.

The sinks were then sized for counts divisible by 4 with that pair. The
gain at VCM 0.30 V follows the sinks' drain voltage, which MNS sets by
its current per finger. With 1 uA a finger, as in F13, E5k with the
reference fed 4 uA loses 0.4 dB at ss_hot, where the sinks run short of
room. With 1.5 uA a finger, E5m, the drains stand high and gain_cm_low
misses at ff_hot, where M4C runs short of room. 1.25 uA a finger, E5l,
holds gain_cm_low at 60.44 dB and raises the phase margin by 1 deg
against E5k. E5i, ratio [8, 28, 28] at 10.5 uA, keeps the gain but costs
2 deg of phase margin against E5l and 16 more mirror fingers, and ratio
[8, 26, 26] at 9.75 uA, E5j, costs 4.3 deg. A tail of 12 uA with sinks
of 9 or 9.75 uA, E5o and E5p, leaves less unity-gain frequency than F13,
and E5o loses the phase margin. Ratio [6, 20, 20], E5h, is close to E5k,
but its reference of 6 fingers is not divisible by 4. Two fingers of 5
um a unit, E5n, keep F13's sizes in even counts, but its reference of 14
fingers is not divisible by 4, its rows hold twice as many fingers, and
it gives 1.9 deg less phase margin than E5l. F14 is E5l. It adds 1 uA to
the reference's feed and 2 uA to that of NCG, so the supply current
rises by 2.5 uA to 45.91 uA at ff_hot, under the binding 100 uA.

The table below gives F14's ac bench at each corner, each cell as the
figure of run R4 on the schematic, a slash and the figure of run L4 after
extraction.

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
     - 67.68 / 67.68
     - 7.266 / 6.825
     - 62.79 / 59.76
     - 44.52 / 44.52
     - 70.24 / 70.23
     - 111.89 / 111.33
   * - ss_hot
     - 65.71 / 65.67
     - 6.175 / 5.789
     - 60.17 / 57.18
     - 44.60 / 44.59
     - 68.53 / 68.48
     - 120.37 / 116.71
   * - ss_cold
     - 68.00 / 67.96
     - 8.309 / 7.796
     - 61.14 / 58.39
     - 42.88 / 42.87
     - 68.29 / 68.23
     - 103.83 / 103.37
   * - ff_cold
     - 69.16 / 69.19
     - 9.095 / 8.544
     - 62.18 / 59.00
     - 44.74 / 44.76
     - 72.08 / 72.11
     - 108.60 / 108.49
   * - ff_hot
     - 66.65 / 66.67
     - 6.574 / 6.169
     - 62.14 / 58.83
     - 45.91 / 45.92
     - 71.17 / 71.19
     - 101.94 / 101.78
   * - ff_hot_low
     - 66.57 / 66.59
     - 6.354 / 5.963
     - 62.20 / 58.99
     - 44.77 / 44.78
     - 69.67 / 69.69
     - 111.48 / 110.67
   * - ss_lowrc
     - 67.26 / 67.22
     - 7.331 / 6.880
     - 61.73 / 58.73
     - 45.07 / 45.06
     - 70.57 / 70.52
     - 108.88 / 108.46
   * - ff_highrc
     - 67.99 / 68.01
     - 7.172 / 6.744
     - 63.95 / 60.90
     - 43.89 / 43.90
     - 69.62 / 69.65
     - 119.45 / 116.67

The icmr rows and the input noise of F14 at each corner are given below in
the same form.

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
     - 64.81 / 64.81
     - 68.26 / 68.26
     - 7.210 / 6.775
     - 7.263 / 6.822
     - 70.21 / 70.20
     - 58.70 / 58.70
   * - ss_hot
     - 60.72 / 60.71
     - 66.54 / 66.50
     - 6.062 / 5.688
     - 6.181 / 5.795
     - 68.50 / 68.44
     - 64.33 / 64.34
   * - ss_cold
     - 66.36 / 66.32
     - 68.11 / 68.07
     - 8.381 / 7.860
     - 8.077 / 7.589
     - 66.85 / 66.77
     - 51.43 / 51.45
   * - ff_cold
     - 67.09 / 67.10
     - 69.66 / 69.68
     - 9.061 / 8.512
     - 9.087 / 8.536
     - 72.05 / 72.08
     - 49.84 / 49.82
   * - ff_hot
     - 60.44 / 60.43
     - 67.61 / 67.63
     - 6.405 / 6.016
     - 6.588 / 6.181
     - 71.19 / 71.20
     - 63.36 / 63.34
   * - ff_hot_low
     - 60.47 / 60.46
     - 67.50 / 67.53
     - 6.201 / 5.825
     - 6.362 / 5.970
     - 69.65 / 69.68
     - 64.09 / 64.06
   * - ss_lowrc
     - 64.59 / 64.56
     - 67.83 / 67.79
     - 7.275 / 6.830
     - 7.332 / 6.880
     - 70.55 / 70.50
     - 58.25 / 58.27
   * - ff_highrc
     - 64.91 / 64.92
     - 68.57 / 68.59
     - 7.123 / 6.699
     - 7.158 / 6.732
     - 69.54 / 69.57
     - 59.31 / 59.29

Run L4 ends in SIGNOFF PASS, with both folded faults caught. After
extraction every row met by F13 in run L2 stays met. gain_cm_low has its
least figure at ff_hot, 60.43 dB against 60.44 dB of F13 at ss_hot, and
the phase margin 57.18 deg at ss_hot against 57.16 deg. The unity-gain
frequency at ss_hot rises from 5.397 to 5.789 MHz and ugbw_cm_low from
5.309 to 5.688 MHz. The offset row gives -3.21 to 3.75 mV over 40
fixed-seed samples at tt in run R4, a mean of 0.27 mV and a sigma of
1.16 mV, and -4.43 to 4.51 mV in run L4, a mean of 0.04 mV and a sigma of
1.49 mV, against 1.08 mV in run L2. The stretch rows input_noise and area
stay missed, with 64.34 nV/rtHz at ss_hot and 17155.08 um2 in run L4.
Run L5 of section 6, the same sizes in the present layout, replaces run
L4.

12.2 Attempt F15, sinks at half the length
------------------------------------------

The area row asks for at most 5000 um2, and the mirror row of the sinks
holds 2080 um2 of gate in F14. Attempt F15 draws MNR, M3, M4 and MNS at
half the length and half the width, 40/2, 100/2 and 20/2 in fingers of
5/2, at the ratios and currents of F14, which cuts that gate to 520 um2.
The cascodes and the rest of F14 are unchanged. The table below gives the
rows that it moves at each corner, each cell as the figure of run R4, a
slash and the figure of run F15.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 16 18

   * - Corner
     - Gain at 0.30 V (dB)
     - UGBW (MHz)
     - UGBW at 0.30 V (MHz)
     - PM (deg)
     - Noise (nV/rtHz)
   * - tt
     - 64.81 / 62.81
     - 7.266 / 7.431
     - 7.210 / 7.348
     - 62.79 / 68.78
     - 58.70 / 85.22
   * - ss_hot
     - 60.72 / 58.51
     - 6.175 / 6.389
     - 6.062 / 6.234
     - 60.17 / 67.62
     - 64.33 / 89.44
   * - ss_cold
     - 66.36 / 64.95
     - 8.309 / 8.535
     - 8.381 / 8.603
     - 61.14 / 67.40
     - 51.43 / 77.31
   * - ff_cold
     - 67.09 / 65.02
     - 9.095 / 9.268
     - 9.061 / 9.211
     - 62.18 / 67.51
     - 49.84 / 75.06
   * - ff_hot
     - 60.44 / 57.53
     - 6.574 / 6.733
     - 6.405 / 6.512
     - 62.14 / 68.48
     - 63.36 / 88.35
   * - ff_hot_low
     - 60.47 / 57.58
     - 6.354 / 6.510
     - 6.201 / 6.309
     - 62.20 / 68.59
     - 64.09 / 89.16
   * - ss_lowrc
     - 64.59 / 62.95
     - 7.331 / 7.529
     - 7.275 / 7.449
     - 61.73 / 68.22
     - 58.25 / 84.66
   * - ff_highrc
     - 64.91 / 62.58
     - 7.172 / 7.307
     - 7.123 / 7.228
     - 63.95 / 69.43
     - 59.31 / 86.00

The shorter sinks have less output resistance, so gain_cm_low falls by
1.4 to 2.9 dB and misses at ss_hot, ff_hot and ff_hot_low, with 57.53 dB
at ff_hot. Their smaller gate raises the input noise by 39 to 51 %, to
89.44 nV/rtHz at ss_hot, and the offset band widens to -3.57 to 4.12 mV,
a sigma of 1.28 mV. They put less capacitance on X1 and X2, and the
phase margin rises by 5.3 to 7.5 deg and the unity-gain frequency by 1.9
to 3.5 %. gain_cm_low is met now, so F15 is not taken, and it stands as
the first recorded attempt on the area row. Section 4.4 gives its sink
cell in layout, which the block refuses.

13. Rust netlist against the xschem netlist
===========================================

The generator writes the amplifier's netlist,
build/spice/folded_amp.spice, as one subcircuit for each primitive cell
and one for the block, with every dummy device that the layout draws.
The xschem netlist, build/xschem/folded_amp.spice, is netlisted from
xschem/folded_amp.sch, which holds the 23 devices of section 3 and no
dummies. ``make compare`` runs checks/compare.py on both amplifiers, and
``make compare COMPARE_CELLS=folded_amp`` on folded_amp alone. The check
proves the two netlists to be the same amplifier in the two ways of the
datasheet Lisma miller_amp: two-stage Miller error amplifier, section 12.

First, the ac bench runs on each netlist through ``signoff sim
signoff/folded.toml ac --schematic --samples 0``, with the netlist's
folder given as netlist_folder, at tt, ss_hot and ff_cold. The runs have
no mismatch, because the Rust netlist holds dummies that the xschem
netlist lacks, and fixed seeds would then draw mismatch on different
devices. The compared offset is therefore the systematic one. The table
below gives the tolerance of each figure, the same as for miller_amp. A
relative tolerance is taken of the xschem figure.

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

Second, the Rust netlist is flattened, and every MOS whose drain, gate
and source share one net is dropped. netgen with the kit's setup must
then match the flat netlist to the xschem netlist uniquely, without
property, pin or port errors.

Run C2, ``make compare COMPARE_CELLS=folded_amp`` on commit c429990,
compares the netlists of sizing attempt F14 in the present layout and
gives the figures below, each netlist's figure at each corner. Every
difference lies inside its tolerance, and the largest is 0.177 % of the
unity-gain frequency at ss_hot. The xschem figures equal those of run R4
at the same corners to the digits that section 12.1 gives, as both
simulate the same schematic.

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
     - 67.68380 dB
     - 67.68320 dB
     - 0.00060 dB
     - 0.1 dB
   * - gain_db
     - ss_hot
     - 65.71030 dB
     - 65.70960 dB
     - 0.00070 dB
     - 0.1 dB
   * - gain_db
     - ff_cold
     - 69.16410 dB
     - 69.16340 dB
     - 0.00070 dB
     - 0.1 dB
   * - ugbw_mhz
     - tt
     - 7.25618 MHz
     - 7.26608 MHz
     - 0.13625 %
     - 1 %
   * - ugbw_mhz
     - ss_hot
     - 6.16455 MHz
     - 6.17547 MHz
     - 0.17683 %
     - 1 %
   * - ugbw_mhz
     - ff_cold
     - 9.08549 MHz
     - 9.09540 MHz
     - 0.10896 %
     - 1 %
   * - pm_deg
     - tt
     - 62.65630 deg
     - 62.79090 deg
     - 0.13460 deg
     - 0.5 deg
   * - pm_deg
     - ss_hot
     - 60.01600 deg
     - 60.17010 deg
     - 0.15410 deg
     - 0.5 deg
   * - pm_deg
     - ff_cold
     - 62.05830 deg
     - 62.17790 deg
     - 0.11960 deg
     - 0.5 deg
   * - idd_ua
     - tt
     - 44.51750 uA
     - 44.51620 uA
     - 0.00292 %
     - 1 %
   * - idd_ua
     - ss_hot
     - 44.59910 uA
     - 44.59720 uA
     - 0.00426 %
     - 1 %
   * - idd_ua
     - ff_cold
     - 44.74580 uA
     - 44.74400 uA
     - 0.00402 %
     - 1 %
   * - offset_mv
     - tt
     - 0.11509 mV
     - 0.11506 mV
     - 0.00003 mV
     - 0.05 mV
   * - offset_mv
     - ss_hot
     - 0.12708 mV
     - 0.12263 mV
     - 0.00445 mV
     - 0.05 mV
   * - offset_mv
     - ff_cold
     - 0.12170 mV
     - 0.12169 mV
     - 0.00002 mV
     - 0.05 mV
   * - psrr_db
     - tt
     - 70.23970 dB
     - 70.23890 dB
     - 0.00080 dB
     - 0.5 dB
   * - psrr_db
     - ss_hot
     - 68.54050 dB
     - 68.52960 dB
     - 0.01090 dB
     - 0.5 dB
   * - psrr_db
     - ff_cold
     - 72.08300 dB
     - 72.08210 dB
     - 0.00090 dB
     - 0.5 dB

In run C2 the flat Rust netlist keeps 23 devices and drops 18 shorted
ones, and netgen reports that the circuits match uniquely. The check
prints figures PASS, netgen PASS and compare PASS. Run C1 on sizing
attempt F13, on commit 633a2f5, had found 0.057 % of the unity-gain
frequency at ss_hot at most and dropped 16 shorted devices.

The generator writes the drain and source areas and perimeters of each
device as numbers from the drawn diffusion, and xschem writes the kit's
formula unless the schematic gives them. The formula takes two fingers
to share each drain, but the split cascode row of mirror_n_cascode gives
every finger of M3C, M4C and MNRC a drain of its own, so their drawn
drain areas are about twice the formula's, and the diode MNSC has its
drain and source counts the other way round from the formula's.
Without the schematic's figures, ``make compare`` on folded_amp found
the unity-gain frequencies of the two netlists 1.1 to 1.3 % apart at tt
and ss_hot, against the tolerance of 1 %. Commit 633a2f5 therefore gives
the schematic's M3C, M4C, MNRC and MNSC the drawn ad, as, pd and ps of
section 3. LVS compares no diffusion figures, and the extracted netlist
reads the layout, so the change moves no figure of run L2. It moves the
schematic's figures, and the runs R3, S3, U3 and N3 were made on it.

14. Planted faults
==================

Lisma architecture, section 8.5, gives the folded amplifier two faults
of its own, each of which must turn a passing check into a failing one,
and the guard-ring check judges the cell as it judges every other MOS
cell. signoff/folded.toml lists the two folded faults as [[fault]]
entries, each a patch in tests/faults/ whose first lines say that it is
a deliberate test bug. The table below names each fault with its patch,
the check that it must fail and its result.

.. list-table::
   :header-rows: 1
   :widths: 22 40 20 18

   * - Fault
     - Patch
     - Must fail
     - Result
   * - removed_cascode_finger (removed mirror finger, folded)
     - the cascode mirror generator drops the last finger of M2, the
       output device of mirror_p_cascode, and the cascode finger M2C
       over it, from both the layout and the Rust netlist, after the
       tiler's checks, so that M12 and M12C stand at 10.5/1.5 um in 7
       fingers against 12/1.5 um in 8 in the xschem netlist
     - lvs of folded_amp, against the xschem netlist
     - caught in runs L3 and L5, on XM12 and XM12C
   * - changed_cascode_length (changed device, folded)
     - cells.toml draws the cascode row of mirror_n_cascode, M3C, M4C,
       MNRC and MNSC, 1.2 um long in place of 1.0 um, and the schematic
       keeps 1.0 um
     - the comparison of section 13 on folded_amp, ``make compare
       COMPARE_CELLS=folded_amp``
     - caught in runs L3 and L5, "compare FAIL: figures, netgen"
   * - deleted guard-ring segment
     - the guard-ring generator omits one side, as the fault of the
       primitives configuration does
     - the guard-ring check
     - caught in run S2 of the datasheet Lisma primitive cells

Run L3 is ``signoff run signoff/folded.toml`` on commit 27a6b42, whose
cells and schematic are those of commit 633a2f5. It passed every check
with both faults caught and ended in SIGNOFF PASS. Under the first fault
the patched primitive stays self-consistent, so the primitives' own drc
and lvs of mirror_p_cascode pass with it, and the folded lvs against the
xschem netlist reports XM12 and XM12C at W = 10.5 um in the layout
against 12 um in the schematic. Under the second fault the comparison
finds gain, phase margin and PSRR apart at all three corners and the
unity-gain frequency at ss_hot, and netgen reports the four cascodes'
lengths, 1.2 um against 1 um. On an edited copy of the xschem netlist at
tt, ss_hot and ff_cold the longer cascodes moved the gain by 0.79 to
0.93 dB, the phase margin by 2.0 to 2.2 deg and the PSRR by 0.54 to
0.66 dB, each past the comparison's tolerance. A longer load, 1.8 um in
place of 1.5 um, moved the gain by 0.02 dB at tt only, so the fault
changes the cascodes. Run L5 on commit 95ea3e2, the present layout,
caught both faults again with the same reports, the lvs of XM12 and
XM12C at W = 10.5 um against 12 um and "compare FAIL: figures, netgen".

The deleted guard-ring segment is a fault of the primitives
configuration. ``make check`` runs the same check on every built MOS
cell, folded_amp among them, and run K3 passes folded_amp's 89 devices,
as section 4.1 gives. The halved Miller cap has no counterpart here,
because the only compensation of folded_amp is the bench's 2 pF load.

15. Both amplifiers side by side
================================

The table below sets each row's worst figure of folded_amp after
extraction in run L5 beside that of miller_amp in run L2, the sign-off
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
     - folded_amp, L5, extracted
     - Corner
     - Result
   * - dc_gain
     - at least 60 dB
     - 79.76 dB
     - ff_hot_low
     - 65.67 dB
     - ss_hot
     - both met
   * - ugbw
     - at least 5 MHz
     - 6.10 MHz
     - ss_hot
     - 5.712 MHz
     - ss_hot
     - both met
   * - phase_margin
     - at least 55 deg
     - 60.92 deg
     - ff_cold
     - 56.71 deg
     - ss_hot
     - both met
   * - supply_current
     - at most 100 uA
     - 82.98 uA
     - ff_hot
     - 45.92 uA
     - ff_hot
     - both met
   * - psrr
     - at least 50 dB
     - 66.87 dB
     - ss_cold
     - 68.23 dB
     - ss_cold
     - both met
   * - gain_cm_low
     - at least 60 dB
     - 76.22 dB
     - ff_hot_low
     - 60.43 dB
     - ff_hot
     - both met
   * - gain_cm_high
     - at least 60 dB
     - 80.91 dB
     - ff_hot_low
     - 66.50 dB
     - ss_hot
     - both met
   * - ugbw_cm_low
     - at least 5 MHz
     - 6.08 MHz
     - ss_hot
     - 5.613 MHz
     - ss_hot
     - both met
   * - ugbw_cm_high
     - at least 5 MHz
     - 6.09 MHz
     - ss_hot
     - 5.717 MHz
     - ss_hot
     - both met
   * - psrr_cm_high
     - at least 50 dB
     - 55.51 dB
     - ss_cold
     - 66.77 dB
     - ss_cold
     - both met
   * - offset
     - -6 to 6 mV
     - -4.21 mV
     - ff_hot_low
     - 4.05 mV
     - tt
     - both met
   * - input_noise
     - at most 50 nV/rtHz
     - 88.88 nV/rtHz
     - ss_hot
     - 64.34 nV/rtHz
     - ss_hot
     - both missed
   * - cmrr
     - at least 70 dB
     - 66.29 dB
     - ss_cold
     - 101.94 dB
     - ff_hot
     - miller_amp missed
   * - area
     - at most 5000 um2
     - 4866.2 um2
     - bounding box
     - 12455 um2
     - bounding box
     - folded_amp missed

folded_amp draws about half the supply current of miller_amp,
45.92 uA against 82.98 uA at ff_hot, and its least common-mode rejection
is 35.65 dB higher than that of miller_amp. miller_amp has 14.1 to
15.8 dB more gain, 0.37 to 0.47 MHz more unity-gain frequency at ss_hot
and 4.21 deg more phase margin at the worst corner of each, and it takes
39 % of folded_amp's area. Both miss input_noise, miller_amp by
38.88 nV/rtHz and folded_amp by 14.34 nV/rtHz.

16. Benches
===========

The ac, icmr and noise benches of folded_amp are benches/folded_ac.sp,
benches/folded_icmr.sp and benches/folded_noise.sp. INP is driven from an
ideal voltage source. With INP driven through 10 kohm the follower's phase
margin falls below the specification's 55 deg at ff_cold, ss_cold, ss_hot
and ss_lowrc, so a follower whose source on INP has a high output
impedance needs that source buffered or bypassed to VSS. Each holds its
title line and the instance of folded_amp, and includes benches/ac.inc,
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

Run L5 ends in SIGNOFF PASS after extraction on the present layout, and
the binding row supply_current holds at every corner, so no folded: row
is left in signoff/pending. Two stretch rows are missed after extraction.
area misses by 7455 um2, with 12455 um2 in run L5, and section 4.4 gives
the attempts A1 to A3 and F15 and why the row stays unmet with the upper
band's cells and the sinks' gate that gain_cm_low needs. input_noise is
missed at every corner but ff_cold, with 64.34 nV/rtHz at ss_hot, and
section 11 gives its analysis with the three recorded attempts F3, F7
and F8 of section 12. Both stand in signoff/pending as stretch:folded
rows with the figures of run L5, 12455 um2 and 64.34 nV/rtHz. ugbw and ugbw_cm_low, missed in run L1
on sizing attempt F9, are met from run L2 on and have left the list.

The saturation margins of section 8, the start-up of section 9 and the
noise sources of section 11 are taken at schematic level alone, because
their benches read the schematic netlist, except the tail's margin, which
the tail bench gives after extraction in run T2. Runs L3, L4 and L5
caught both folded faults of section 14.

18. Make targets for folded_amp
===============================

``make compare``, ``make wiring-read`` and ``make signoff`` run on both
amplifiers, and the other targets below take variables that name
folded_amp in place of miller_amp. The table below gives each command
for folded_amp, what it does and the section that gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 36 46 18

   * - Command
     - What it does
     - Section
   * - ``make compare``
     - Compares the Rust netlist with the xschem netlist of both
       amplifiers. Each block is compared even when the other fails, so
       that one run shows every difference, and the target fails when
       either does.
     - 13
   * - ``make compare COMPARE_CELLS=folded_amp``
     - Compares folded_amp alone, so that the fault
       changed_cascode_length is judged on this block alone.
     - 13, 14
   * - ``make wiring-read``
     - Extracts both amplifiers and runs checks/wiring.py on each. The
       reader takes the subcircuit, the nets, their limits and the
       coupled and matched pairs from its command line, and for
       folded_amp it reports X1, X2, load_in, OUT and tail with no limit
       and holds INP against INN.
     - 6.4
   * - ``make wiring WIRING_CELL=folded_amp WIRING_CONFIG=folded
       WIRING_BENCH=icmr WIRING_CORNER=ss_hot WIRING="X1:30f X2:30f
       load_in:30f OUT:150f"``
     - A study outside CI. It adds each NET:VALUE of WIRING as a
       capacitor to VSS on a copy of the xschem netlist and runs the
       bench at the corner on that copy.
     - 10
   * - ``make bode BODE_CELL=folded_amp BODE_CONFIG=folded``
     - Runs the bode bench at tt and ff_cold on the extracted netlist and
       draws doc/folded_amp_bode.svg.
     - 6.3
   * - ``make picture PICTURE_CELL=folded_amp PICTURE_WIDTH=1200``
     - Draws the built GDS into doc/folded_amp_layout.png, 1200 by 515
       pixels and 46693 bytes in run P3.
     - 4.1
